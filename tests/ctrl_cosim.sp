* Pixel controller co-simulation

* Load the kit and its standard cells
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.temp 27
.option noinit

* Drive one control line with a wire load
.subckt line_driver in out vdd
XBUF in 0 0 vdd vdd out sky130_fd_sc_hd__buf_4
CWIRE out 0 50f
.ends

* Supply
VDD vdd 0 {vdd}

* Reset and force pins
* The controller's 4 MHz clock runs inside the co-simulation, with rising edges at odd multiples of 125 ns.
VRST_N rst_n_source 0 PWL(0 0 1u 0 1.002u {vdd})
RRST_N rst_n_source rst_n 1k
CRST_N rst_n 0 20f

RFORCE_CTIA force_ctia 0 1k
* FORCE_SFD rises in the middle of the first frame, so only the second frame may take it
VFORCE_SFD force_sfd_source 0 PWL(0 0 50u 0 50.002u {vdd})
RFORCE_SFD force_sfd_source force_sfd 1k
CFORCE_SFD force_sfd 0 20f

* Convert the inputs
* The bridge has a single threshold, so no input passes through UNKNOWN on its way to the controller.
AIN [rst_n force_ctia force_sfd] [rst_n_d force_ctia_d force_sfd_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}

* Run the controller
* Start ngspice from the repository root, because Icarus opens the vvp file relative to the working directory.
* The first pin of each vector is its most significant bit:
*   inputs[2:0]    RST_N FORCE_CTIA FORCE_SFD
*   outputs[17:0]  RST SMP CDS CMP LRN FSFD INT XFER SEL[7] SEL[6] SEL[5] SEL[4] SEL[3] SEL[2] SEL[1] SEL[0] PRE SH
ACTRL [rst_n_d force_ctia_d force_sfd_d]
+ [rst_d smp_d cds_d cmp_d lrn_d fsfd_d int_d xfer_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d pre_d sh_d]
+ controller
.model controller d_cosim simulation="ivlng" sim_args=["build/rtl/pixel_ctrl.vvp"]

* Convert the outputs
AOUT [rst_d smp_d cds_d cmp_d lrn_d fsfd_d int_d xfer_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d pre_d sh_d]
+ [rst_a smp_a cds_a cmp_a lrn_a fsfd_a int_a xfer_a sel7_a sel6_a sel5_a sel4_a sel3_a sel2_a sel1_a sel0_a pre_a sh_a]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n

* Buffer every line
XRST rst_a rst vdd line_driver
XSMP smp_a smp vdd line_driver
XCDS cds_a cds vdd line_driver
XCMP cmp_a cmp vdd line_driver
XLRN lrn_a lrn vdd line_driver
XFSFD fsfd_a fsfd vdd line_driver
XINT int_a int vdd line_driver
XXFER xfer_a xfer vdd line_driver
XSEL7 sel7_a sel7 vdd line_driver
XSEL6 sel6_a sel6 vdd line_driver
XSEL5 sel5_a sel5 vdd line_driver
XSEL4 sel4_a sel4 vdd line_driver
XSEL3 sel3_a sel3 vdd line_driver
XSEL2 sel2_a sel2 vdd line_driver
XSEL1 sel1_a sel1 vdd line_driver
XSEL0 sel0_a sel0 vdd line_driver
XPRE pre_a pre vdd line_driver
XSH sh_a sh vdd line_driver

.control
set num_threads=1
set norefvalue
save v(rst) v(smp) v(cds) v(cmp) v(lrn) v(fsfd) v(int) v(xfer) v(sel0) v(sel1) v(pre) v(sh)

* Run one frame and the start of the next
* A second tran or a reset in this session would hang, because libvvp runs only once per process.
tran 10n 125u
rusage trantime

* Find the edges of the first frame at half supply
meas tran rst_fall when v(rst)=0.9 fall=1
meas tran lrn_rise when v(lrn)=0.9 rise=1
meas tran cds_fall when v(cds)=0.9 fall=1
meas tran xfer_rise when v(xfer)=0.9 rise=1
meas tran smp_fall when v(smp)=0.9 fall=1
meas tran cmp_rise when v(cmp)=0.9 rise=1
meas tran xfer_fall when v(xfer)=0.9 fall=1
meas tran cmp_fall when v(cmp)=0.9 fall=1
meas tran smp_rise when v(smp)=0.9 rise=1 td=3u
meas tran reset_rise when v(rst)=0.9 rise=1 td=3u
meas tran cds_rise when v(cds)=0.9 rise=1 td=3u
meas tran reset_fall when v(rst)=0.9 fall=2
meas tran cds_fall_again when v(cds)=0.9 fall=2
meas tran smp_fall_again when v(smp)=0.9 fall=2
meas tran int_fall when v(int)=0.9 fall=1
meas tran xfer_rise_read when v(xfer)=0.9 rise=2
meas tran pre_rise when v(pre)=0.9 rise=1
meas tran pre_fall when v(pre)=0.9 fall=1
meas tran sel0_rise when v(sel0)=0.9 rise=1
meas tran sel0_fall when v(sel0)=0.9 fall=1
meas tran sh_rise when v(sh)=0.9 rise=1
meas tran sh_fall when v(sh)=0.9 fall=1
meas tran sel1_rise when v(sel1)=0.9 rise=1
meas tran int_rise when v(int)=0.9 rise=1 td=3u
meas tran xfer_fall_read when v(xfer)=0.9 fall=2
meas tran cds_rise_next when v(cds)=0.9 rise=2 td=3u
meas tran smp_rise_next when v(smp)=0.9 rise=2 td=3u
meas tran next_rst_fall when v(rst)=0.9 fall=3

* Check FSFD in both frames
meas tran fsfd_max max v(fsfd) from=3u to=98u
meas tran fsfd_rise when v(fsfd)=0.9 rise=1
meas tran second_cmp_rise when v(cmp)=0.9 rise=2
meas tran fsfd_min min v(fsfd) from=100u to=124u
.endc

.end
