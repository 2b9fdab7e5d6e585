CTIA input-referred noise from .noise plus kTC

* Return gmin to ngspice's default, because the operating point at ss_cold does not converge at 1e-15 S and
* junction leakage does not enter a noise estimate.
.option gmin=1e-12

.param reset_level=1

* supplies and references
VDD vdd 0 {vdd}
VREF vref 0 1.2
VRS vrs 0 0

* read the corner temperature
Btemperature temperature 0 v=temper

* controls through 1 kOhm
Vrst rst_drive 0 {reset_level*vdd}
Rrst rst_drive rst 1k
Vrstb rstb_drive 0 {(1-reset_level)*vdd}
Rrstb rstb_drive rstb 1k
Vselc selc_drive 0 0
Rselc selc_drive selc 1k
Vsels sels_drive 0 0
Rsels sels_drive sels 1k
Vs1 s1_drive 0 {vdd}
Rs1 s1_drive s1 1k
Vs1b s1b_drive 0 0
Rs1b s1b_drive s1b 1k
Vs2 s2_drive 0 0
Rs2 s2_drive s2 1k
Vs2b s2b_drive 0 {vdd}
Rs2b s2b_drive s2b 1k
Vs0 s0_drive 0 0
Rs0 s0_drive s0 1k
Vs0b s0b_drive 0 {vdd}
Rs0b s0b_drive s0b 1k

* pixel under test and its detector
Idet vref det dc 0 ac 1
Cdet det vref 40f
Rdet det vref 100G
Xpixel vdd vref vrs rst rstb selc sels s1 s1b s2 s2b s0 s0b det inn out pixel_front

* probe the capacitances
* Two more copies take a test current into INN and into OUT. Their pin impedance matrix Z gives the
* INN node capacitance without Cint, y11 = Y11 + Y12, and Cint itself, -Y12.
Cdet_a det_a vref 40f
Rdet_a det_a vref 100G
Xinn vdd vref vrs rst rstb selc sels s1 s1b s2 s2b s0 s0b det_a inn_a out_a pixel_front
Itest_inn 0 inn_a dc 0 ac 1
Cdet_b det_b vref 40f
Rdet_b det_b vref 100G
Xout vdd vref vrs rst rstb selc sels s1 s1b s2 s2b s0 s0b det_b inn_b out_b pixel_front
Itest_out 0 out_b dc 0 ac 1

.subckt pixel_front vdd vref vrs rst rstb selc sels s1 s1b s2 s2b s0 s0b det inn out

* bias
Xbias vdd 0 vbn vbnc vbpc vbp iunit biasgen
XMiunit iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56

* pixel front end
Xinsel vdd 0 det inn node vref s1 s1b s2 s2b s0 s0b insel
Xsfd vdd 0 node vrs rst sels col sfd
Xctia vdd 0 inn vref out rst rstb selc col vbn vbnc vbpc vbp ctia

* hold the operating point
* A .noise needs a DC point while integrating, and with Cint open at DC OUT would rail. A noiseless
* 1 PH inductor ties OUT to INN at DC only, so both phases start from OUT = INN = VREF plus offset.
Lhold out inn 1e15

* comparator sampling cap and wire
XCsample out 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
Cwire out 0 10f

* column hold cap and wire
XChold col 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Ccolumn col 0 40f

.ends pixel_front

.control
save v(inn) v(out) v(inn_a) v(out_a) v(inn_b) v(out_b) v(temperature)
set electron = 1.602177e-19
set boltzmann = 1.380649e-23
set window = 48e-6

* measure the capacitances while integrating
alterparam reset_level=0
reset
op
let kelvin = v(temperature) + 273.15
set kelvin = $&kelvin
ac lin 1 10k 10k
let z11 = v(inn_a)
let z21 = v(out_a)
let z12 = v(inn_b)
let z22 = v(out_b)
let det = z11 * z22 - z12 * z21
let omega = 2 * pi * frequency
let input_node = imag((z22 - z12) / det) / omega
let cint = imag(z12 / det) / omega
set input_node = $&input_node
set cint = $&cint
let input_node_ff = input_node * 1e15
let cint_ff = cint * 1e15
print input_node_ff
print cint_ff

* integrate the reset noise at INN
* When the reset opens, this voltage is left on the INN capacitance, and the loop then moves that charge
* onto Cint.
alterparam reset_level=1
reset
noise v(inn, vref) Idet dec 20 1 1G
setplot previous
let reset_volts = sqrt(integ(onoise_spectrum^2))
let reset_rms = reset_volts[length(reset_volts) - 1]
echo reset: $&reset_rms V rms at INN
let reset_e = $input_node * reset_rms / $electron
set reset_e = $&reset_e
print reset_e

* add kT Cint
let cint_ktc_e = sqrt($boltzmann * $kelvin * $cint) / $electron
set cint_ktc_e = $&cint_ktc_e
print cint_ktc_e

* weight the integrating noise at OUT by the window
* The change of OUT over a window T passes noise at f with the weight 4 sin^2(pi f T).
alterparam reset_level=0
reset
noise v(out) Idet dec 20 1 1G
setplot previous
let window_weight = 4 * sin(pi * frequency * $window)^2
let integrate_volts = sqrt(integ(onoise_spectrum^2 * window_weight))
let integrate_rms = integrate_volts[length(integrate_volts) - 1]
echo integrating: $&integrate_rms V rms at OUT over the window
let integrate_e = $cint * integrate_rms / $electron
print integrate_e

* add the terms
let total_e = sqrt($reset_e^2 + $cint_ktc_e^2 + integrate_e^2)
print total_e
.endc

.end
