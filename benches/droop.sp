* droop bench of the sampler
.include lib/sizes.sp
.include lib/clocks.sp
.include lib/readout.sp

* the input sits at one end of the range, with the opposite code. cycle 3 is
* transferred as usual. cycle 4 is held one clock period longer, because hold
* takes out the transfer phase of cycle 4 and the track phase of cycle 5.
* hold changes state 2 ns after each root clock edge, when every phase is low.
.param level=1 normal=3 delayed=4
.param max_step=2n
.param read_at={period + bottom_plate_delay + nonoverlap/2}
.param hold_start={delayed*period + period/2 + 2n}
.csparam level={level}
.csparam normal={normal}
.csparam delayed={delayed}
.csparam period={period}
.csparam read_at={read_at}
.csparam reference={vrefp - vrefn}
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcms vcms 0 {vcms}
vinp inp 0 {vcm + level*swing/4}
vinn inn 0 {vcm - level*swing/4}
vcode code 0 {level > 0 ? 0 : vdd}
vhold hold 0 pwl(0 0 {hold_start} 0 {hold_start + 0.2n} {vdd} {hold_start + period} {vdd} {hold_start + period + 0.2n} 0)

xclocks p1 p1e p2e p2dp p2dn code hold vdd 0 clocks
xdut inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd 0 sampler
xread sump sumn outp outn p1 vcms readout cf={cs_nominal}

.save v(outp) v(outn) v(inp) v(inn) v(p2dp) v(p2dn)
.tran 0.1n {(delayed + 1)*period + read_at + 1n} 0 {max_step}

* both ends, each read once normally and once after the longer hold
.control
set numdgt=10
print reference > droop.record
foreach end 1 -1
  alterparam level = $end
  reset
  run
  let difference = v(outp) - v(outn)
  let input = v(inp) - v(inn)
  let plus = v(p2dp)
  let minus = v(p2dn)
  linearize difference input plus minus
  let step = time[1] - time[0]

  set cases = ( normal delayed )
  let cycles = vector(2)
  let cycles[0] = normal
  let cycles[1] = delayed + 1
  let index = 1
  while index le 2
    let start = cycles[index - 1]*period
    let transfer = floor((start + 3*period/4)/step + 0.5)
    let vin = input[floor((start + period/4)/step + 0.5)]
    let code = (plus[transfer] gt vdd/2) - (minus[transfer] gt vdd/2)
    let output = difference[floor((start + read_at)/step + 0.5)]
    echo "case = $cases[$&index]" >> droop.record
    print vin code output >> droop.record
    let index = index + 1
  end
end
.endc
.end
