CTIA nonlinearity at 62.5 pA over 48 us

* The default truncation tolerance misjudges the reset charge injection by up to 40%.
.option trtol=0.05

.param photocurrent=62.5p

* frame timing
.param cycle=250n edge=3n
.param reset_end=3u
.param sample_end={reset_end+10*cycle}
.param window_end={sample_end+48u}
.param transfer_start={window_end+cycle}

* supplies and references
VDD vdd 0 {vdd}
VREF vref 0 1.2
VRS vrs 0 0
VTH vth 0 1.13

* bias
Xbias vdd 0 vbn vbnc vbpc vbp iunit biasgen
XMiunit iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56

* reset and latch reset
Vrst rst_drive 0 pwl(0 {vdd} {reset_end} {vdd} {reset_end+edge} 0)
Rrst rst_drive rst 1k
Vrstb rstb_drive 0 pwl(0 0 {reset_end} 0 {reset_end+edge} {vdd})
Rrstb rstb_drive rstb 1k
Vlrn lrn_drive 0 pwl(0 0 {4*cycle} 0 {4*cycle+edge} {vdd})
Rlrn lrn_drive lrn 1k

* reset sample, open 10 cycles after the reset
Vcds cds_drive 0 pwl(0 {vdd} {sample_end} {vdd} {sample_end+edge} 0)
Rcds cds_drive cds 1k
Vcdsb cdsb_drive 0 pwl(0 0 {sample_end} 0 {sample_end+edge} {vdd})
Rcdsb cdsb_drive cdsb 1k

* sampling caps on OUT through the window and while INT falls
Vsmp smp_drive 0 pwl(0 {vdd} {transfer_start} {vdd} {transfer_start+edge} 0)
Rsmp smp_drive smp 1k
Vsmpb smpb_drive 0 pwl(0 0 {transfer_start} 0 {transfer_start+edge} {vdd})
Rsmpb smpb_drive smpb 1k

* window, closed by INT falling
Vint int_drive 0 pwl(0 {vdd} {window_end} {vdd} {window_end+edge} 0)
Rint int_drive int 1k

* transfer one cycle after INT falls
Vxfer xfer_drive 0 pwl(0 0 {transfer_start} 0 {transfer_start+edge} {vdd})
Rxfer xfer_drive xfer 1k
Vxferb xferb_drive 0 pwl(0 {vdd} {transfer_start} {vdd} {transfer_start+edge} 0)
Rxferb xferb_drive xferb 1k

* column idle, since the run ends as INT falls
Vpre pre_drive 0 0
Rpre pre_drive pre 1k
Vsel sel_drive 0 0
Rsel sel_drive sel 1k
Vsh sh_drive 0 0
Rsh sh_drive sh 1k

* no strobe and no forced range
Vcmp cmp_drive 0 0
Rcmp cmp_drive cmp 1k
Vfsfd fsfd_drive 0 0
Rfsfd fsfd_drive fsfd 1k

* detector
Idet vref det {photocurrent}
Cdet det vref 40f
Rdet det vref 100G

* pixel under test
Xpixel vdd 0 det vref vrs vth rst rstb cds cdsb xfer xferb smp smpb cmp lrn int fsfd sel col rbl vbn vbnc vbpc vbp pixel

* column with its wire and seven idle pixels
Xcolumn vdd 0 col rbl pre sh vbp vbn column_out vref colsh
Ccolumn_out column_out 0 1p
Ccolumn col 0 40f
Crbl rbl 0 36f
Xidle1 vdd 0 col vref idle_pixel
Xidle2 vdd 0 col vref idle_pixel
Xidle3 vdd 0 col vref idle_pixel
Xidle4 vdd 0 col vref idle_pixel
Xidle5 vdd 0 col vref idle_pixel
Xidle6 vdd 0 col vref idle_pixel
Xidle7 vdd 0 col vref idle_pixel

* off SELC and SELS switches of one idle pixel, sized as in ctia and sfd
.subckt idle_pixel vdd vss col level
XMctian level vss col vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMctiap level vdd col vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsfdn col vss level vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsfdp col vdd level col sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends idle_pixel

.control
set num_threads=1
save v(xpixel.outc)

* integrate over the window from CDS falling to INT falling
tran 10n 53.5u 0 20n
meas tran out_start find v(xpixel.outc) at=5.5u
meas tran out_end find v(xpixel.outc) at=53.5u
let full_scale = out_start - out_end
echo full scale $&full_scale V, OUT from $&out_start V to $&out_end V

* find the 10% and 90% points
let level_10 = out_start - 0.1 * full_scale
let level_90 = out_start - 0.9 * full_scale
meas tran time_10 when v(xpixel.outc)=$&level_10 fall=1
meas tran time_90 when v(xpixel.outc)=$&level_90 fall=1
echo 10% at $&time_10 s, 90% at $&time_90 s

* compare with the line through them
let line = level_10 + (level_90 - level_10) * (time - time_10) / (time_90 - time_10)
let inside = (time ge time_10) * (time le time_90)
let deviation = abs(v(xpixel.outc) - line) * inside
let inl_pct = 100 * vecmax(deviation) / full_scale
print inl_pct
.endc

.end
