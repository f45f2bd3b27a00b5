# A made-up limits file for the datasheet script's tests
[[spec]]
name = "read_access"
about = "Read access, clock to dout"
figure = "access.t_access_ns"
max = 6.0

[[spec]]
name = "bitline_split"
about = "Bitline split at sense enable"
figure = "split.split_mv"
min = 100
