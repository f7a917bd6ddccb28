# input sampler of the second-order 1-bit modulator: 1.8 V, 5 MHz, OSR 64

set resolution 14
set osr 64
set fs 5e6
set swing 1.6
set vdd 1.8
set vcm 0.9
set vrefp 1.3
set vrefn 0.5
set thermal_share 0.25
set settling_margin 3
set overdrive_floor 0.3

# a tenth of this width, the input-width fault, must still be a legal nfet_01v8
set input_min_width 4.2
