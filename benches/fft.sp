* fft bench of the sampler
.include lib/sizes.sp
.include lib/clocks.sp
.include lib/readout.sp

* N samples after the start-up cycles, the signal at an odd prime bin near 1 MHz
.param points=256 bin=53 startup=16
.param read_at={period + bottom_plate_delay + nonoverlap/2}
.csparam points={points}
.csparam bin={bin}
.csparam startup={startup}
.csparam period={period}
.csparam read_at={read_at}

vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcms vcms 0 {vcms}
vinp inp 0 sin({vcm} {swing/4} {bin/(points*period)})
vinn inn 0 sin({vcm} {-swing/4} {bin/(points*period)})
vcode code 0 {vdd}

xclocks p1 p1e p2e p2dp p2dn code 0 vdd 0 clocks
xdut inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd 0 sampler
xread sump sumn outp outn p1 vcms readout cf={cs_nominal}

* 0.1 ns output grid for reading, 2 ns largest step. only the outputs are
* kept, because every node of a 4096-point run fills gigabytes
.save v(outp) v(outn)
.tran 0.1n {(startup+points)*period + read_at + 1n} 0 2n

* one differential output per cycle, read after p2 falls and before p1 rises
.control
set numdgt=10
run
let output = v(outp) - v(outn)
linearize output
let step = time[1] - time[0]
echo "points = $&points" > fft.record
echo "bin = $&bin" >> fft.record
let cycle = startup
while cycle < startup + points
  let sample = output[floor((cycle*period + read_at)/step + 0.5)]
  print sample >> fft.record
  let cycle = cycle + 1
end
.endc
.end
