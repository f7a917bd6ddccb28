* settle bench of the sampler
.include lib/sizes.sp
.include lib/clocks.sp
.include lib/readout.sp

* the input sits at one end of the range and the code is held opposite, so
* the input-side plates step 1.6 V differential in every track and transfer
* phase. cycle 3 is read with the normal windows, then with the track window
* and with the transfer window ten times longer
.param level=1 measured=3 track_scale=1 transfer_scale=1
.param track={track_scale*period/2} transfer={transfer_scale*period/2}
.param cycle={track + transfer}
.param max_step=2n
.param read_at={cycle + bottom_plate_delay + nonoverlap/2}
.csparam measured={measured}
.csparam track={track}
.csparam cycle={cycle}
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

xclocks p1 p1e p2e p2dp p2dn code 0 vdd 0 clocks track={track} transfer={transfer}
xdut inp inn vrefp vrefn vcms sump sumn p1 p1e p2e p2dp p2dn vdd 0 sampler
xread sump sumn outp outn p1 vcms readout cf={cs_nominal}

.save v(outp) v(outn) v(inp) v(inn) v(p2dp) v(p2dn)
.tran 0.1n {measured*cycle + read_at + 1n} 0 {max_step}

.control
set numdgt=10
print reference > settle.record
set cases = ( track long_track long_transfer )
set track_scales = ( 1 10 1 )
set transfer_scales = ( 1 1 10 )
foreach end 1 -1
  let index = 1
  while index le 3
    alterparam level = $end
    alterparam track_scale = $track_scales[$&index]
    alterparam transfer_scale = $transfer_scales[$&index]
    reset
    run
    let difference = v(outp) - v(outn)
    let input = v(inp) - v(inn)
    let plus = v(p2dp)
    let minus = v(p2dn)
    linearize difference input plus minus
    let step = time[1] - time[0]
    let start = measured*cycle
    let transfer = floor((start + track + (cycle - track)/2)/step + 0.5)
    let vin = input[floor((start + track/2)/step + 0.5)]
    let code = (plus[transfer] gt vdd/2) - (minus[transfer] gt vdd/2)
    let output = difference[floor((start + read_at)/step + 0.5)]
    echo "case = $cases[$&index]" >> settle.record
    print vin code output >> settle.record
    let index = index + 1
  end
end
.endc
.end
