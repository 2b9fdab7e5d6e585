Reset residue of the CTIA after the transfer

* The default truncation tolerance misjudges the reset charge injection by up to 40%.
.option trtol=0.05

.param step_charge=0

* frame timing
.param cycle=250n edge=3n
.param reset_end=3u
.param sample_end={reset_end+10*cycle}
.param window_end={sample_end+48u}
.param transfer_start={window_end+cycle}
.param read_end={window_end+11*cycle}
.param slot_end={window_end+12*cycle}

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

* read of row 0
Vpre pre_drive 0 pwl(0 0 {window_end} 0 {window_end+edge} {vdd} {transfer_start} {vdd} {transfer_start+edge} 0)
Rpre pre_drive pre 1k
Vsel sel_drive 0 pwl(0 0 {transfer_start} 0 {transfer_start+edge} {vdd} {slot_end} {vdd} {slot_end+edge} 0)
Rsel sel_drive sel 1k
Vsh sh_drive 0 pwl(0 0 {transfer_start} 0 {transfer_start+edge} {vdd} {read_end} {vdd} {read_end+edge} 0)
Rsh sh_drive sh 1k

* no strobe and no forced range
Vcmp cmp_drive 0 0
Rcmp cmp_drive cmp 1k
Vfsfd fsfd_drive 0 0
Rfsfd fsfd_drive fsfd 1k

* detector with a charge step just after RST falls
* A 10 ns trapezoid carries step_charge over 8 ns at its full height. It lands while S1 is closed and CDS
* is high, as the charge that the reset freezes on INN does.
Istep vref det pwl(0 0 {reset_end+8n} 0 {reset_end+10n} {step_charge/8e-9} {reset_end+16n} {step_charge/8e-9}
+ {reset_end+18n} 0)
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
save v(xpixel.outc) v(xcolumn.hold)

* run without the step
* The read is the hold cap just after SH opens. A 10 ns step holds the figure within 0.05% of a run at 2 ns, where 20 ns reads 0.1% low.
tran 5n 56.5u 0 10n
meas tran plain_out find v(xpixel.outc) at=5.5u
meas tran plain_read find v(xcolumn.hold) at=56.3u
echo without the step: OUT before CDS falls $&plain_out V and read $&plain_read V
set plain_out = $&plain_out
set plain_read = $&plain_read

* run with 0.4 fC on INN
alterparam step_charge=0.4f
reset
tran 5n 56.5u 0 10n
meas tran step_out find v(xpixel.outc) at=5.5u
meas tran step_read find v(xcolumn.hold) at=56.3u
echo with the step: OUT before CDS falls $&step_out V and read $&step_read V

* compare both runs
let out_change_mv = (step_out - $plain_out) * 1e3
let read_change_mv = (step_read - $plain_read) * 1e3
echo change of OUT before CDS falls: $&out_change_mv mV
echo change of the read after the transfer: $&read_change_mv mV
let residue_pct = 100 * abs(read_change_mv) / abs(out_change_mv)
print residue_pct
.endc

.end
