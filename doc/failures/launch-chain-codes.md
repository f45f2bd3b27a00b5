# Calibrated codes moved by the launch chain

Once the delay line's output closes the wordlines, the kill and not sense enable ends bitline
development. We first added the same delay gates to the sense-enable path and to the launch chain,
as the earlier design did, to keep the codes where they were. With two delay gates on each path
the far end of the wordline still fell 0.17 ns after sense enable, sense enable still ended
development, and the code at tt stayed at 6. A third gate (clkdlybuf4s25_1, about 0.2 ns) put the
fall before sense enable, and the code at tt rose to 10, because the later launch now shortened a
window that the kill ends. Split samples at ss_cold then reached code 15 (split bench, extracted
slice).

The launch chain now sets where the codes fall, and the sense path only has to come after the
far end. Taking the third gate out of the launch chain gave code 4 at tt (access bench, 2.73 ns),
three delay gates gave 8 to 12 at ss_cold and 8 to 9 at ff_hot, and the chain kept, two delay
gates and two buffers, gives 2 to 6 at sf_cold and 8 to 14 at fs_hot (split bench, eight samples
each, extracted slice). The spread between those corners is the subject of the note on the delay
range, which also added a third buffer to the chain.

A change to the launch chain also changes the write wordline, which ends at a fixed tap, so the
two are set together (see the note on average power).
