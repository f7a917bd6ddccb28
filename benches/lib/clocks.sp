* non-overlapping clocks of the sampler, from one root clock that is high for
* the track window and low for the transfer window. code is the DAC decision
* at the bench's level (above vdd/2 for d = +1), latched as p1 rises and
* applied in the transfer phase that follows. while hold is above vdd/2 every
* phase stays low and the latch keeps its code.

.subckt clocks p1 p1e p2e p2dp p2dn code hold vdd vss track={period/2} transfer={period/2}
* the oscillator starts 1 ps before its rising edge, since a start on the edge
* loses the first cycle when the windows differ. the root stays digital,
* because a pulse source through adc_bridge put the edges on the analog time
* steps, up to 0.2 ns late, and cost 30 dB of sfdr
vrate rate vss 0
aroot rate root oscillator
.model oscillator d_osc(cntl_array=[0 1] freq_array=[{1/(track+transfer)} {1/(track+transfer)}]
+ duty_cycle={track/(track+transfer)} init_phase={360*(transfer-1p)/(track+transfer)}
+ rise_delay=1p fall_delay=1p)

* every edge comes from one of three copies of the root clock. each copy
* carries the 1 ps that an XSPICE delay needs, so only the stated delays differ
astart root start startup
alate root late lateness
aearly root early earliness
.model startup d_buffer(rise_delay={nonoverlap+bottom_plate_delay+1p} fall_delay={nonoverlap+bottom_plate_delay+1p})
.model lateness d_buffer(rise_delay={bottom_plate_delay+1p} fall_delay={bottom_plate_delay+1p})
.model earliness d_buffer(rise_delay=1p fall_delay=1p)

* phases
ahold [hold] [held] decision
ap1 [start late ~held] dp1 phase_and
ap1e [start early ~held] dp1e phase_and
ap2e [~start ~early ~held] dp2e phase_and
.model phase_and d_and(rise_delay=1p fall_delay=1p)
.model decision adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* dac select
acode [code] [dcode] decision
alatch dcode dp1 low low dec decb latch
.model latch d_dff(clk_delay=1p set_delay=1p reset_delay=1p)
alow low tie_low
.model tie_low d_pulldown
ap2dp [~start ~late ~held dec] dp2dp phase_and
ap2dn [~start ~late ~held decb] dp2dn phase_and

abridge [dp1 dp1e dp2e dp2dp dp2dn] [p1 p1e p2e p2dp p2dn] phases
.model phases dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.ends clocks
