CTIA dark drift over 48 us

* The default truncation tolerance misjudges the reset charge injection by up to 40%.
.option trtol=0.05

.param photocurrent=0

* supplies and references
VDD vdd 0 {vdd}
VREF vref 0 1.2
VRS vrs 0 0

* bias
Xbias vdd 0 vbn vbnc vbpc vbp iunit biasgen
XMiunit iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56

* reset for 1 us, then integrate
Vrst rst_drive 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Rrst rst_drive rst 1k
Vrstb rstb_drive 0 pwl(0 0 1u 0 1.005u {vdd})
Rrstb rstb_drive rstb 1k

* CTIA selected, column idle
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

* detector
Idet vref det {photocurrent}
Cdet det vref 40f
Rdet det vref 100G

* pixel front end
Xinsel vdd 0 det inn node vref s1 s1b s2 s2b s0 s0b insel
Xsfd vdd 0 node vrs rst sels col sfd
Xctia vdd 0 inn vref out rst rstb selc col vbn vbnc vbpc vbp ctia

* comparator sampling cap and wire
XCsample out 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
Cwire out 0 10f

* column hold cap and wire
XChold col 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Ccolumn col 0 40f

.control
save v(out)
set electron = 1.602177e-19

* run dark
tran 10n 50u
meas tran dark_start find v(out) at=2u
meas tran dark_end find v(out) at=50u
let dark_step = dark_end - dark_start
set dark_step = $&dark_step
echo dark: OUT from $&dark_start V to $&dark_end V

* run 10 pA for the conversion gain
alterparam photocurrent=10p
reset
tran 10n 50u
meas tran lit_start find v(out) at=2u
meas tran lit_end find v(out) at=50u
let lit_step = lit_end - lit_start
echo 10 pA: OUT from $&lit_start V to $&lit_end V

* convert to electrons
let volts_per_electron = abs(lit_step - $dark_step) / (10e-12 * 48e-6 / $electron)
let gain_uv_per_e = volts_per_electron * 1e6
let drift_e = abs($dark_step) / volts_per_electron
print gain_uv_per_e
print drift_e
.endc

.end
