# Wordline launch and the fixed part of sense enable

The delay line first started from the same enable as the wordlines. The sense-enable buffers and the
read gate that follow it then added a fixed delay to every code, which the bitline used for
development. That fixed part changes with temperature less than the starved stage, so a code found
at one temperature no longer matched the bitline at another.

We now start the delay line from a timing wordline that leaves at once, and hold the array and
replica wordlines back by a copy of the sense-enable buffers and read gate. The fixed part is spent
while the wordlines rise, and the starved stage times the bitline alone. The crossing runs that
would measure the benefit are not built yet.
