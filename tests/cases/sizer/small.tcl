# sensor front end: 12 bit at OSR 128 and 1 MHz, 1.2 V differential swing

set resolution 12
set osr 128
set fs 1e6
set swing 1.2
set vdd 1.8
set vcm 0.9
set vrefp 1.2
set vrefn 0.6
set thermal_share 0.25
set settling_margin 3
set overdrive_floor 0.15
set input_min_width 0.42
