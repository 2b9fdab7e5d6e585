SFD full well of the pixel with the column load

* supply and pins
Vsupply vdd 0 {vdd}
Vref vref_pin 0 1.2
Rref vref_pin vref 100
Vrs vrs_pin 0 0
Rrs vrs_pin vrs 100
VTH vth 0 1.13

* latch the SFD range
* LRN releases the latch at 0.5 us with FSFD high, and the strobe at 1 us takes FSFD, so S2 puts DET on NODE.
Vlrn lrn_drive 0 pwl(0 0 0.5u 0 0.502u {vdd})
Rlrn lrn_drive lrn 1k
Vfsfd fsfd_drive 0 {vdd}
Rfsfd fsfd_drive fsfd 1k
Vcmp cmp_drive 0 pwl(0 0 1u 0 1.002u {vdd} 1.25u {vdd} 1.252u 0)
Rcmp cmp_drive cmp 1k
Vint int_drive 0 {vdd}
Rint int_drive int 1k

* reset the SFD while CDS is high, then read it on the column
Vcds cds_drive 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
Rcds cds_drive cds 1k
Vcdsb cdsb_drive 0 pwl(0 0 5u 0 5.002u {vdd})
Rcdsb cdsb_drive cdsb 1k
Vrst rst_drive 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
Rrst rst_drive rst 1k
Vrstb rstb_drive 0 pwl(0 0 5u 0 5.002u {vdd})
Rrstb rstb_drive rstb 1k
Vsel sel_drive 0 {vdd}
Rsel sel_drive sel 1k
Vpre pre_drive 0 0
Rpre pre_drive pre 1k
Vsh sh_drive 0 {vdd}
Rsh sh_drive sh 1k

* CTIA lines held still
Vsmp smp_drive 0 {vdd}
Rsmp smp_drive smp 1k
Vsmpb smpb_drive 0 0
Rsmpb smpb_drive smpb 1k
Vxfer xfer_drive 0 0
Rxfer xfer_drive xfer 1k
Vxferb xferb_drive 0 {vdd}
Rxferb xferb_drive xferb 1k

* bias cell with the thdac input diode on IUNIT
Xbias vdd 0 vbn vbnc vbpc vbp iunit biasgen
XDiode iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=31 l=4 nf=31 ad=8.99 as=8.99 pd=80.0 ps=80.0

* detector
Idet vref det 3n
Cdet det vref 40f
Rdet det vref 100G

* pixel under test and seven idle pixels held in reset
Xpixel vdd 0 det vref vrs vth rst rstb cds cdsb xfer xferb smp smpb cmp lrn int fsfd sel col rbl vbn vbnc vbpc vbp pixel
Xidle1 vdd 0 vref vrs vth vdd smp smpb col rbl vbn vbnc vbpc vbp pixel_idle
Xidle2 vdd 0 vref vrs vth vdd smp smpb col rbl vbn vbnc vbpc vbp pixel_idle
Xidle3 vdd 0 vref vrs vth vdd smp smpb col rbl vbn vbnc vbpc vbp pixel_idle
Xidle4 vdd 0 vref vrs vth vdd smp smpb col rbl vbn vbnc vbpc vbp pixel_idle
Xidle5 vdd 0 vref vrs vth vdd smp smpb col rbl vbn vbnc vbpc vbp pixel_idle
Xidle6 vdd 0 vref vrs vth vdd smp smpb col rbl vbn vbnc vbpc vbp pixel_idle
Xidle7 vdd 0 vref vrs vth vdd smp smpb col rbl vbn vbnc vbpc vbp pixel_idle

* column wire, 8 x 30 um
XCwire col 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Crbl rbl 0 36f

* column circuit and its 1 pF output load
Xcolumn vdd 0 col rbl pre sh vbp vbn out vref colsh
XCout out 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.include "$ROOT/cells/top/slice.spice"

.control
set num_threads=1
save v(col) v(xpixel.node)
tran 50n 400u 0 100n
linearize v(col) v(xpixel.node)
echo transient done and COL resampled

* take the starting gain between 3 and 7 us after the reset opens at 5 us
let release = 5e-6
let current = @idet[dc]
meas tran col_a find v(col) at=8e-6
meas tran col_b find v(col) at=12e-6
let start_slope = (col_b - col_a) / 4e-6
let start_gain_uv_per_e = start_slope / current * 1.602e-19 * 1e6
echo start_gain_uv_per_e = $&start_gain_uv_per_e

* find where the incremental gain falls to 90%
let slope = deriv(v(col))
let limit = 0.9 * start_slope
meas tran t_full when slope=$&limit fall=1 from=12e-6
meas tran col_full find v(col) at=t_full
meas tran node_full find v(xpixel.node) at=t_full

* convert the charge to millions of electrons
let charge_me = current * (t_full - release) / 1.602e-19 / 1e6
echo col_start_v = $&col_a
echo col_full_v = $&col_full
echo node_full_v = $&node_full
echo charge_me = $&charge_me
.endc

.end
