* offset bench of the sampler
.include lib/sizes.sp
.include lib/clocks.sp
.include lib/readout.sp

* zero differential input with the code alternating. one code pair is read
* after the start-up cycle, in which the bootstrap capacitors charge
.param startup=1 pairs=1
.param max_step=2n
.param read_at={period + bottom_plate_delay + nonoverlap/2}
.csparam startup={startup}
.csparam pairs={pairs}
.csparam period={period}
.csparam read_at={read_at}
.csparam reference={vrefp - vrefn}
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcms vcms 0 {vcms}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vcode code 0 pulse(0 {vdd} {period/2} 0.2n 0.2n {period} {2*period})

xclocks p1 p1e p2e p2dp p2dn code 0 vdd 0 clocks
xdut inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd 0 sampler
xread sump sumn outp outn p1 vcms readout cf={cs_nominal}

.save v(outp) v(outn) v(inp) v(inn) v(p2dp) v(p2dn)
.tran 0.1n {(startup + 2*pairs - 1)*period + read_at + 1n} 0 {max_step}

.control
set numdgt=10
run
print reference > offset.record
let difference = v(outp) - v(outn)
let input = v(inp) - v(inn)
let plus = v(p2dp)
let minus = v(p2dn)
linearize difference input plus minus
let step = time[1] - time[0]
let cycle = startup
while cycle lt startup + 2*pairs
  let start = cycle*period
  let transfer = floor((start + 3*period/4)/step + 0.5)
  let vin = input[floor((start + period/4)/step + 0.5)]
  let code = (plus[transfer] gt vdd/2) - (minus[transfer] gt vdd/2)
  let output = difference[floor((start + read_at)/step + 0.5)]
  echo "case = cycle" >> offset.record
  print vin code output >> offset.record
  let cycle = cycle + 1
end
.endc
.end
