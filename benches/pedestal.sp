* pedestal bench of the sampler
.include lib/sizes.sp
.include lib/clocks.sp
.include lib/readout.sp

* 17 dc levels from -swing/2 to swing/2, two cycles a level with the code
* alternating, after start-up cycles at the first level. the input steps
* 2 ns into the transfer phase before each level, while the input switches
* are open
.param levels=17 startup=3
.param max_step=2n
.param read_at={period + bottom_plate_delay + nonoverlap/2}
.param first_step={(startup + 2)*period - period/2 + 2n} steps={levels - 1} level_time={2*period}
.csparam levels={levels}
.csparam startup={startup}
.csparam period={period}
.csparam read_at={read_at}
.csparam reference={vrefp - vrefn}
.csparam vdd={vdd}
.csparam nonoverlap={nonoverlap}

vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcms vcms 0 {vcms}
blevel level 0 v = swing*(min(steps, max(0, floor((time - first_step)/level_time) + 1))/steps - 0.5)
einp inp vcmlevel level 0 0.5
einn inn vcmlevel level 0 -0.5
vcm vcmlevel 0 {vcm}
vcode code 0 pulse(0 {vdd} {period/2} 0.2n 0.2n {period} {2*period})

xclocks p1 p1e p2e p2dp p2dn code 0 vdd 0 clocks
xdut inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd 0 sampler
xread sump sumn outp outn p1 vcms readout cf={cs_nominal}

.save v(outp) v(outn) v(inp) v(inn) v(p2dp) v(p2dn) v(xdut.xip.gate) v(xdut.xin.gate)
.tran 0.1n {(startup + 2*levels - 1)*period + read_at + 1n} 0 {max_step}

.control
set numdgt=10
run
print reference > pedestal.record
let difference = v(outp) - v(outn)
let input = v(inp) - v(inn)
let plus = v(p2dp)
let minus = v(p2dn)
let inputp = v(inp)
let inputn = v(inn)
let gatep = v(xdut.xip.gate)
let gaten = v(xdut.xin.gate)
linearize difference input plus minus inputp inputn gatep gaten
let step = time[1] - time[0]
let cycle = startup
while cycle lt startup + 2*levels
  let start = cycle*period
  let transfer = floor((start + 3*period/4)/step + 0.5)
  let vin = input[floor((start + period/4)/step + 0.5)]
  let code = (plus[transfer] gt vdd/2) - (minus[transfer] gt vdd/2)
  let output = difference[floor((start + read_at)/step + 0.5)]
  echo "case = cycle" >> pedestal.record
  print vin code output >> pedestal.record
  let late = floor((start + period/2 - nonoverlap)/step + 0.5)
  let inp = inputp[late]
  let inn = inputn[late]
  let drivep = gatep[late] - inp
  let driven = gaten[late] - inn
  echo "case = cycle" >> drive.record
  print inp inn drivep driven >> drive.record
  let cycle = cycle + 1
end
.endc
.end
