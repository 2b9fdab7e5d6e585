CTIA nonlinearity at 62.5 pA over 48 us

* The default truncation tolerance misjudges the reset charge injection by up to 40%.
.option trtol=0.05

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
Idet vref det 62.5p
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

* integrate 48 us from the reset release
tran 10n 49.2u
meas tran out_start find v(out) at=1.005u
meas tran out_end find v(out) at=49.005u
let full_scale = out_start - out_end
echo full scale $&full_scale V, OUT from $&out_start V to $&out_end V

* find the 10% and 90% points
let level_10 = out_start - 0.1 * full_scale
let level_90 = out_start - 0.9 * full_scale
meas tran time_10 when v(out)=$&level_10 fall=1
meas tran time_90 when v(out)=$&level_90 fall=1
echo 10% at $&time_10 s, 90% at $&time_90 s

* compare with the line through them
let line = level_10 + (level_90 - level_10) * (time - time_10) / (time_90 - time_10)
let inside = (time ge time_10) * (time le time_90)
let deviation = abs(v(out) - line) * inside
let inl_pct = 100 * vecmax(deviation) / full_scale
print inl_pct
.endc

.end
