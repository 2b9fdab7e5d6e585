CTIA input-referred noise after the reset-level subtraction, from .noise plus kTC

* ngspice has no periodic noise analysis, so this is an estimate. Each instant that freezes noise is a .noise
* run in that instant's state, with the load that OUT has then, and the switches' own kT/C terms are added.

* Return gmin to ngspice's default, because the operating point at ss_cold does not converge at 1e-15 S and
* junction leakage does not enter a noise estimate.
.option gmin=1e-12

.param reset_level=0 sample_level=1 transfer_level=0 smp_level=1 int_level=1 sel_level=0 sh_level=0

* supplies and references
VDD vdd 0 {vdd}
VREF vref 0 1.2
VRS vrs 0 0
VTH vth 0 1.1

* read the corner temperature
Btemperature temperature 0 v=temper

* hold each line at its state
* A noise run has no edges, so the lines come straight from their sources and hold every copy apart at AC.
Vrst rst 0 {reset_level*vdd}
Vrstb rstb 0 {(1-reset_level)*vdd}
Vcds cds 0 {sample_level*vdd}
Vcdsb cdsb 0 {(1-sample_level)*vdd}
Vxfer xfer 0 {transfer_level*vdd}
Vxferb xferb 0 {(1-transfer_level)*vdd}
Vsmp smp 0 {smp_level*vdd}
Vsmpb smpb 0 {(1-smp_level)*vdd}
Vint int 0 {int_level*vdd}
Vsel sel 0 {sel_level*vdd}
Vsh sh 0 {sh_level*vdd}
Vlow low 0 0

* pixel under test and its detector
* The shunt is noiseless here, because its noise over the window is added in closed form.
Idet vref det dc 0 ac 1
Cdet det vref 40f
Rdet det vref 100G noisy=0
Xmain vdd vref vrs vth rst rstb cds cdsb xfer xferb smp smpb int sel sh low det column

* probe the capacitances
* Copies take a test current into INN, OUT, X and the column hold cap. Their pin impedance matrix gives
* the INN node capacitance without Cint, y11 + y12, and Cint_eff, -y12. X and the hold cap are read alone.
Cdet_inn det_inn vref 40f
Rdet_inn det_inn vref 100G noisy=0
Xinn vdd vref vrs vth rst rstb cds cdsb xfer xferb smp smpb int sel sh low det_inn column
Itest_inn 0 xinn.xpixel.inn dc 0 ac 1
Cdet_out det_out vref 40f
Rdet_out det_out vref 100G noisy=0
Xout vdd vref vrs vth rst rstb cds cdsb xfer xferb smp smpb int sel sh low det_out column
Itest_out 0 xout.xpixel.outc dc 0 ac 1
Cdet_x det_x vref 40f
Rdet_x det_x vref 100G noisy=0
Xx vdd vref vrs vth rst rstb cds cdsb xfer xferb smp smpb int sel sh low det_x column
* The test current and the probes reach X by the name that the extraction gives it, since an element
* line is not renamed as a probe is.
Itest_x 0 xx.xpixel.xctia_x dc 0 ac 1
Itest_hold 0 xx.xcolumn.hold dc 0 ac 1

* hold the operating point
* A .noise needs a DC point while integrating, and with Cint open at DC OUT would rail. A noiseless 10 GOhm
* across Cint holds OUT at INN, and its time constant of about 100 us, twice the window, lets the junction
* noise on INN build up about as long as a window does. A DC-only hold would integrate it from 1 Hz.
Rmain xmain.xpixel.outc xmain.xpixel.inn 10G noisy=0
Rinn xinn.xpixel.outc xinn.xpixel.inn 10G noisy=0
Rout xout.xpixel.outc xout.xpixel.inn 10G noisy=0
Rx xx.xpixel.outc xx.xpixel.inn 10G noisy=0

.subckt column vdd vref vrs vth rst rstb cds cdsb xfer xferb smp smpb int sel sh low det

* bias
Xbias vdd 0 vbn vbnc vbpc vbp iunit biasgen
XMiunit iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56

* pixel, latch held in the CTIA range
Xpixel vdd 0 det vref vrs vth rst rstb cds cdsb xfer xferb smp smpb low low int low sel col rbl vbn vbnc vbpc vbp pixel

* column with seven idle pixels
Xidle1 vdd 0 vref vrs vth cds smp smpb col rbl vbn vbnc vbpc vbp pixel_idle
Xidle2 vdd 0 vref vrs vth cds smp smpb col rbl vbn vbnc vbpc vbp pixel_idle
Xidle3 vdd 0 vref vrs vth cds smp smpb col rbl vbn vbnc vbpc vbp pixel_idle
Xidle4 vdd 0 vref vrs vth cds smp smpb col rbl vbn vbnc vbpc vbp pixel_idle
Xidle5 vdd 0 vref vrs vth cds smp smpb col rbl vbn vbnc vbpc vbp pixel_idle
Xidle6 vdd 0 vref vrs vth cds smp smpb col rbl vbn vbnc vbpc vbp pixel_idle
Xidle7 vdd 0 vref vrs vth cds smp smpb col rbl vbn vbnc vbpc vbp pixel_idle
Xcolumn vdd 0 col rbl low sh vbp vbn out vref colsh
Cout out 0 1p
Ccolumn col 0 36f
Crbl rbl 0 36f

.ends column

.include "$ROOT/cells/top/slice.spice"

.control
save v(xmain.xpixel.xctia_x) v(det) v(xmain.xpixel.inn) v(xmain.xcolumn.hold)
+ v(xinn.xpixel.inn) v(xinn.xpixel.outc) v(xout.xpixel.inn) v(xout.xpixel.outc) v(xx.xpixel.xctia_x)
+ v(xx.xcolumn.hold) v(temperature)
set electron = 1.602177e-19
set boltzmann = 1.380649e-23
set window = 48e-6
set shunt = 100e9
set detector = 40e-15

* time the samples
* The start sample is CDS falling, S1 opens 48.0 us later, and the hold samples 2.75 us after that.
set start_to_read = 50.75e-6
set opening_to_read = 2.75e-6

* Integrate the OTA noise to 100 MHz
* That is above ten times every loop crossover and below the poles of the switches, whose own noise is
* added below as kT/C.
set band = 100meg

* measure the capacitances while integrating
alterparam reset_level=0
alterparam sample_level=0
alterparam transfer_level=0
alterparam smp_level=1
alterparam int_level=1
alterparam sel_level=0
alterparam sh_level=0
reset
op
let kelvin = v(temperature) + 273.15
set kelvin = $&kelvin
let kt = $boltzmann * $kelvin
set kt = $&kt
ac lin 1 1meg 1meg
let z11 = v(xinn.xpixel.inn)
let z21 = v(xinn.xpixel.outc)
let z12 = v(xout.xpixel.inn)
let z22 = v(xout.xpixel.outc)
let det = z11 * z22 - z12 * z21
let omega = 2 * pi * frequency
let input_node = real(imag((z22 - z12) / det) / omega)
let cint = real(imag(z12 / det) / omega)
let cx = real(-1 / (omega * imag(v(xx.xpixel.xctia_x))))
let chold = real(-1 / (omega * imag(v(xx.xcolumn.hold))))
set input_node = $&input_node
set cint = $&cint
set cx = $&cx
set chold = $&chold
let input_node_ff = input_node * 1e15
let cint_eff_ff = cint * 1e15
let cx_eff_ff = cx * 1e15
let hold_ff = chold * 1e15
let cx_ratio = cx / cint
set cx_ratio = $&cx_ratio
print input_node_ff cint_eff_ff cx_eff_ff hold_ff cx_ratio

* start sample as CDS falls
* X follows OUT with the sampling caps on OUT and the detector on INN.
alterparam sample_level=1
reset
noise v(xmain.xpixel.xctia_x) Idet dec 20 1 $band
setplot previous
set start_plot = $curplot
let start_volts = sqrt(integ(onoise_spectrum^2))
let start_rms = start_volts[length(start_volts) - 1]
let start_ota_e = $cx * start_rms / $electron
set start_ota_e = $&start_ota_e
print start_ota_e
let kt_x_e = sqrt($kt * $cx) / $electron
set kt_x_e = $&kt_x_e
print kt_x_e

* S1 opening as INT falls
* The OTA noise on DET stays on the detector's 40 fF, and S1 parts its channel noise between DET and INN.
alterparam sample_level=0
reset
noise v(det) Idet dec 20 1 $band
setplot previous
set opening_plot = $curplot
let opening_volts = sqrt(integ(onoise_spectrum^2))
let opening_rms = opening_volts[length(opening_volts) - 1]
let opening_ota_e = $detector * opening_rms / $electron
set opening_ota_e = $&opening_ota_e
print opening_ota_e
let inn_side = $input_node - $detector + $cint
let partition_e = sqrt($kt * $detector * inn_side / ($detector + inn_side)) / $electron
set partition_e = $&partition_e
print partition_e

* read through the column
* XFER holds X on INN, S0 holds DET at VREF, and SELC puts COL and the hold cap on OUT.
alterparam transfer_level=1
alterparam smp_level=0
alterparam int_level=0
alterparam sel_level=1
alterparam sh_level=1
reset
noise v(xmain.xcolumn.hold) Idet dec 20 1 $band
setplot previous
let read_volts = sqrt(integ(onoise_spectrum^2))
let read_rms = read_volts[length(read_volts) - 1]
let read_ota_e = $cint * read_rms / $electron
print read_ota_e
let hold_e = sqrt($kt / $chold) * $cint / $electron
set hold_e = $&hold_e
print hold_e

* combine the three samples of the OTA noise
* The read takes the OTA noise once, minus its start sample and plus what S1 left on DET. Each is one
* spectrum seen through its own state, so the three are summed with their delays as fully correlated,
* with no phase of their own. Slow noise then leaves CX v_n, which the offset does too.
let start_charge = $cx * {$start_plot}.onoise_spectrum
let opening_charge = $detector * {$opening_plot}.onoise_spectrum
let read_charge = $cint * onoise_spectrum
let omega = 2 * pi * frequency
let start_delay = omega * $start_to_read
let opening_delay = omega * $opening_to_read
let combined = read_charge^2 + start_charge^2 + opening_charge^2 - 2 * read_charge * start_charge * cos(start_delay)
+ + 2 * read_charge * opening_charge * cos(opening_delay) - 2 * start_charge * opening_charge * cos(start_delay - opening_delay)
let ota_charge = sqrt(integ(combined))
let ota_e = ota_charge[length(ota_charge) - 1] / $electron
set ota_e = $&ota_e
print ota_e

* add the detector shunt over the window
let shunt_e = sqrt(2 * $kt * $window / $shunt) / $electron
set shunt_e = $&shunt_e
print shunt_e

* find the reset terms that the subtraction removes
* Opening the reset leaves the OTA noise at INN on the input node, and kT Cint on Cint. Only the part that
* CX_eff and Cint_eff do not match stays in the read.
alterparam reset_level=1
alterparam sample_level=1
alterparam transfer_level=0
alterparam smp_level=1
alterparam int_level=1
alterparam sel_level=0
alterparam sh_level=0
reset
noise v(xmain.xpixel.inn) Idet dec 20 1 10G
setplot previous
let reset_volts = sqrt(integ(onoise_spectrum^2))
let reset_rms = reset_volts[length(reset_volts) - 1]
let reset_e = $input_node * reset_rms / $electron
let cint_ktc_e = sqrt($kt * $cint) / $electron
let reset_terms_e = sqrt(reset_e^2 + cint_ktc_e^2)
print reset_terms_e
let residue_e = abs(1 - $cx_ratio) * reset_terms_e
print residue_e

* add the terms
let total_e = sqrt($ota_e^2 + $kt_x_e^2 + $partition_e^2 + $hold_e^2 + $shunt_e^2 + residue_e^2)
print total_e
.endc

.end
