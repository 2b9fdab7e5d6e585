bias start-up on 1 us, 100 us and 10 ms supply ramps and from zero current

* Each start runs on its own copy of the bias cell.
.param tfast=1u tmedium=100u tslow=10m

* ramped supplies through 10 ohm
Vfast ramp_fast 0 pwl(0 0 {tfast} {vdd})
Rfast ramp_fast supply_fast 10
Vmedium ramp_medium 0 pwl(0 0 {tmedium} {vdd})
Rmedium ramp_medium supply_medium 10
Vslow ramp_slow 0 pwl(0 0 {tslow} {vdd})
Rslow ramp_slow supply_slow 10

* held supply through 10 ohm
Vzero ramp_zero 0 {vdd}
Rzero ramp_zero supply_zero 10

* bias cells
Xfast supply_fast 0 vbn_fast vbnc_fast vbpc_fast vbp_fast iunit_fast biasgen
Xmedium supply_medium 0 vbn_medium vbnc_medium vbpc_medium vbp_medium iunit_medium biasgen
Xslow supply_slow 0 vbn_slow vbnc_slow vbpc_slow vbp_slow iunit_slow biasgen
Xzero supply_zero 0 vbn_zero vbnc_zero vbpc_zero vbp_zero iunit_zero biasgen

* hold the zero-current state
* Without uic these nodes are held only while the operating point is found, so the held copy starts with its
* supply up, every other node consistent and no current in its core. start_sense starts at VDD, where the
* injector is off, so the start-up has to find the core off by itself.
.ic v(xzero.cascode_gate)=0 v(xzero.core_gate)=0 v(xzero.mirror_gate)={vdd} v(xzero.start_sense)={vdd}

* thdac input diodes, 31 units of 1/4
Vsense_fast iunit_fast diode_fast 0
XDfast diode_fast diode_fast 0 0 sky130_fd_pr__nfet_01v8 w=31 l=4 nf=31 ad=8.99 as=8.99 pd=80.0 ps=80.0
Vsense_medium iunit_medium diode_medium 0
XDmedium diode_medium diode_medium 0 0 sky130_fd_pr__nfet_01v8 w=31 l=4 nf=31 ad=8.99 as=8.99 pd=80.0 ps=80.0
Vsense_slow iunit_slow diode_slow 0
XDslow diode_slow diode_slow 0 0 sky130_fd_pr__nfet_01v8 w=31 l=4 nf=31 ad=8.99 as=8.99 pd=80.0 ps=80.0
Vsense_zero iunit_zero diode_zero 0
XDzero diode_zero diode_zero 0 0 sky130_fd_pr__nfet_01v8 w=31 l=4 nf=31 ad=8.99 as=8.99 pd=80.0 ps=80.0

* gate loads of eight pixels and the column
* VBN carries 8 units per pixel and the 20-unit column buffer, VBP 8 units per pixel and the 6-unit column load.
XLNfast 0 vbn_fast 0 0 sky130_fd_pr__nfet_01v8 w=84 l=2 nf=12 ad=24.4 as=24.4 pd=175 ps=175
XLNCfast 0 vbnc_fast 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6
XLPfast supply_fast vbp_fast supply_fast supply_fast sky130_fd_pr__pfet_01v8 w=140 l=2 nf=20 ad=40.6 as=40.6 pd=292 ps=292
XLPCfast supply_fast vbpc_fast supply_fast supply_fast sky130_fd_pr__pfet_01v8 w=76 l=2 nf=12 ad=22.0 as=22.0 pd=159 ps=159
XLNmedium 0 vbn_medium 0 0 sky130_fd_pr__nfet_01v8 w=84 l=2 nf=12 ad=24.4 as=24.4 pd=175 ps=175
XLNCmedium 0 vbnc_medium 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6
XLPmedium supply_medium vbp_medium supply_medium supply_medium sky130_fd_pr__pfet_01v8 w=140 l=2 nf=20 ad=40.6 as=40.6 pd=292 ps=292
XLPCmedium supply_medium vbpc_medium supply_medium supply_medium sky130_fd_pr__pfet_01v8 w=76 l=2 nf=12 ad=22.0 as=22.0 pd=159 ps=159
XLNslow 0 vbn_slow 0 0 sky130_fd_pr__nfet_01v8 w=84 l=2 nf=12 ad=24.4 as=24.4 pd=175 ps=175
XLNCslow 0 vbnc_slow 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6
XLPslow supply_slow vbp_slow supply_slow supply_slow sky130_fd_pr__pfet_01v8 w=140 l=2 nf=20 ad=40.6 as=40.6 pd=292 ps=292
XLPCslow supply_slow vbpc_slow supply_slow supply_slow sky130_fd_pr__pfet_01v8 w=76 l=2 nf=12 ad=22.0 as=22.0 pd=159 ps=159
XLNzero 0 vbn_zero 0 0 sky130_fd_pr__nfet_01v8 w=84 l=2 nf=12 ad=24.4 as=24.4 pd=175 ps=175
XLNCzero 0 vbnc_zero 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6
XLPzero supply_zero vbp_zero supply_zero supply_zero sky130_fd_pr__pfet_01v8 w=140 l=2 nf=20 ad=40.6 as=40.6 pd=292 ps=292
XLPCzero supply_zero vbpc_zero supply_zero supply_zero sky130_fd_pr__pfet_01v8 w=76 l=2 nf=12 ad=22.0 as=22.0 pd=159 ps=159

.control
save v(supply_fast) v(supply_medium) v(supply_slow) v(supply_zero)
save i(vsense_fast) i(vsense_medium) i(vsense_slow) i(vsense_zero)
set settled = ( )
set currents = ( )
set missing = 0

foreach run 1 2
  * run the short starts, then the 10 ms ramp
  * The long run steps at most 2 us, which keeps it to about 5000 points.
  if $run = 1
    echo starting the 1 us and 100 us ramps and the held supply
    tran 20n 400u 0 50n
    set starts = ( fast medium zero )
  else
    * Gear keeps the 2 us steps of the long run from ringing by 0.3% in IUNIT, which moves the band edge.
    echo starting the 10 ms ramp
    option method=gear
    tran 1u 10.4m 0 2u
    set starts = ( slow )
  end

  foreach start $starts
    let supply = v(supply_$start)
    let current = i(vsense_$start)
    let last = length(time) - 1
    let level = supply[last]
    let initial = current[0]
    let final = current[last]
    echo start $start: supply $&level V and current $&initial A at t=0 and $&final A at the end

    * take the last point below 90% of the supply
    * The held supply is never below it, so its start counts from t=0.
    let below = supply lt 0.9 * level
    let t90 = vecmax(below * time)

    * find the last exit from the 2% band
    let outside = abs(current - final) gt 0.02 * abs(final)
    let last_exit = vecmax(outside * time)

    * A cell that never starts leaves final near zero.
    if final < 100e-9 or final > 500e-9
      echo start $start: no settled current
      set missing = 1
    else
      if last_exit > time[last] - 50e-6
        echo start $start: still outside the band 50 us before the end
        set missing = 1
      else
        * report where the core came up
        let half_time = vecmin(time + (current lt 0.5 * final))
        let half_supply = vecmax(supply * (time le half_time))
        let half_us = half_time * 1e6
        echo start $start: current at half its final value at $&half_us us with the supply at $&half_supply V

        * report the gap at the 90% point
        * The 10 ms ramp is slow enough that this gap is the cell's sensitivity per 10% of supply.
        if $run = 2
          let gap = 100 * (final - vecmax((time eq t90) * current)) / final
          echo start $start: current below its final value by $&gap percent at the 90% point
        end

        let settle = (last_exit - t90) * 1e6
        if settle < 0
          echo start $start: current already inside the band at the 90% point
          let settle = 0
        end
        let final_na = final * 1e9
        echo start $start: settled $&settle us after its reference point at $&final_na nA
        set settled = ( $settled $&settle )
        set currents = ( $currents $&final_na )
      end
    end
  end
end

* print the figures only if every start settled
* signoff judges only the values printed, so one start that fails must withhold them all for the row to fail.
if $missing = 0
  foreach value $settled
    echo settle_us = $value
  end
  foreach value $currents
    echo iunit_na = $value
  end
else
  echo a start did not settle so no settle_us is printed
end
.endc

.end
