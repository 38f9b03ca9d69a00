pwl: a PWL source into a 1 k / 1 k divider, the input of the raw-file reader's tests
* tests/cases/measure/make_cases.py runs this deck in ngspice and writes pwl_binary.raw and pwl_ascii.raw,
* titled with the writer's name. Known values at every point: v(in) follows the PWL below (0 V, up to 1 V
* at 1 ns, flat to 2 ns, down to -0.5 V at 3 ns, back to 0 V at 4 ns), v(mid) = v(in) / 2 and
* i(vin) = -v(in) / 2 k (the current into the source's + pin). `linearize` puts the points on the 0.1 ns
* grid: 41 points.
Vin in 0 PWL(0 0 1n 1 2n 1 3n -0.5 4n 0)
R1 in mid 1k
R2 mid 0 1k
.tran 0.1n 4n
.control
run
linearize
set filetype=binary
write pwl_binary.raw
set filetype=ascii
write pwl_ascii.raw
.endc
.end
