bias start-up with 1 us and 100 us supply ramps

* Run two independent copies in one transient, one for each ramp.
.param tfast=1u tslow=100u

* supplies through 10 ohm
Vfast ramp_fast 0 pwl(0 0 {tfast} {vdd})
Rfast ramp_fast supply_fast 10
Vslow ramp_slow 0 pwl(0 0 {tslow} {vdd})
Rslow ramp_slow supply_slow 10

* bias cells
Xfast supply_fast 0 vbn_fast vbnc_fast vbpc_fast vbp_fast iunit_fast biasgen
Xslow supply_slow 0 vbn_slow vbnc_slow vbpc_slow vbp_slow iunit_slow biasgen

* thdac input diode, 31 units of 1/4
Vsense_fast iunit_fast diode_fast 0
XDfast diode_fast diode_fast 0 0 sky130_fd_pr__nfet_01v8 w=31 l=4 nf=31 ad=8.99 as=8.99 pd=80.0 ps=80.0
Vsense_slow iunit_slow diode_slow 0
XDslow diode_slow diode_slow 0 0 sky130_fd_pr__nfet_01v8 w=31 l=4 nf=31 ad=8.99 as=8.99 pd=80.0 ps=80.0

* gate loads of eight pixels and the column
* VBN carries 8 units per pixel and the 20-unit column buffer, VBP 8 units per pixel and the 6-unit column load.
XLNfast 0 vbn_fast 0 0 sky130_fd_pr__nfet_01v8 w=84 l=2 nf=12 ad=24.4 as=24.4 pd=175 ps=175
XLNCfast 0 vbnc_fast 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6
XLPfast supply_fast vbp_fast supply_fast supply_fast sky130_fd_pr__pfet_01v8 w=140 l=2 nf=20 ad=40.6 as=40.6 pd=292 ps=292
XLPCfast supply_fast vbpc_fast supply_fast supply_fast sky130_fd_pr__pfet_01v8 w=76 l=2 nf=12 ad=22.0 as=22.0 pd=159 ps=159
XLNslow 0 vbn_slow 0 0 sky130_fd_pr__nfet_01v8 w=84 l=2 nf=12 ad=24.4 as=24.4 pd=175 ps=175
XLNCslow 0 vbnc_slow 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6
XLPslow supply_slow vbp_slow supply_slow supply_slow sky130_fd_pr__pfet_01v8 w=140 l=2 nf=20 ad=40.6 as=40.6 pd=292 ps=292
XLPCslow supply_slow vbpc_slow supply_slow supply_slow sky130_fd_pr__pfet_01v8 w=76 l=2 nf=12 ad=22.0 as=22.0 pd=159 ps=159

.control
save v(supply_fast) v(supply_slow) i(vsense_fast) i(vsense_slow)
tran 20n 250u 0 50n

* check each ramp
foreach ramp fast slow
  let supply = v(supply_$ramp)
  let current = i(vsense_$ramp)
  let last = length(time) - 1
  let level = supply[last]
  let final = current[last]
  echo ramp $ramp: supply $&level V and final current $&final A

  * find the 90% point of the supply
  let supply_90 = 0.9 * level
  meas tran t90_$ramp when v(supply_$ramp)=$&supply_90 cross=1

  * find the last exit from the 2% band
  let outside = abs(current - final) gt 0.02 * abs(final)
  let last_exit = vecmax(outside * time)

  * A cell that never starts leaves final near zero, and then no figure is printed.
  if final < 100e-9 or final > 500e-9
    echo ramp $ramp: no settled current so settle_us is not printed
  else
    if last_exit > time[last] - 50e-6
      echo ramp $ramp: still outside the band 50 us before the end so settle_us is not printed
    else
      let settle = (last_exit - t90_$ramp) * 1e6
      if settle < 0
        echo ramp $ramp: current already inside the band at the 90% point
        let settle = 0
      end
      let final_na = final * 1e9
      echo settle_us = $&settle
      echo iunit_na = $&final_na
    end
  end
end
.endc

.end
