CTIA loop stability in every state of the frame

* Return gmin to ngspice's default, because at ss_cold the operating point with X and the sampling cap
* floating does not converge at 1e-15 S. The margins move by under 0.03 degree.
.option gmin=1e-12

.param reset_level=1 track_level=1 sample_level=1 transfer_level=0 select_level=0
.param s1_level=0 s2_level=1 s0_level=0

* supplies and references
VDD vdd 0 {vdd}
VREF vref 0 1.2
VRS vrs 0 0

* controls through 1 kOhm
Vrst rst_drive 0 {reset_level*vdd}
Rrst rst_drive rst 1k
Vrstb rstb_drive 0 {(1-reset_level)*vdd}
Rrstb rstb_drive rstb 1k
Vcds cds_drive 0 {track_level*vdd}
Rcds cds_drive cds 1k
Vcdsb cdsb_drive 0 {(1-track_level)*vdd}
Rcdsb cdsb_drive cdsb 1k
Vxfer xfer_drive 0 {transfer_level*vdd}
Rxfer xfer_drive xfer 1k
Vxferb xferb_drive 0 {(1-transfer_level)*vdd}
Rxferb xferb_drive xferb 1k
Vselc selc_drive 0 {select_level*vdd}
Rselc selc_drive selc 1k
Vselcb selcb_drive 0 {(1-select_level)*vdd}
Rselcb selcb_drive selcb 1k
Vsels sels_drive 0 0
Rsels sels_drive sels 1k
Vsmp smp_drive 0 {sample_level*vdd}
Rsmp smp_drive smp 1k
Vsmpb smpb_drive 0 {(1-sample_level)*vdd}
Rsmpb smpb_drive smpb 1k

* detector switches
Vs1 s1_drive 0 {s1_level*vdd}
Rs1 s1_drive s1 1k
Vs1b s1b_drive 0 {(1-s1_level)*vdd}
Rs1b s1b_drive s1b 1k
Vs2 s2_drive 0 {s2_level*vdd}
Rs2 s2_drive s2 1k
Vs2b s2b_drive 0 {(1-s2_level)*vdd}
Rs2b s2b_drive s2b 1k
Vs0 s0_drive 0 {s0_level*vdd}
Rs0 s0_drive s0 1k
Vs0b s0b_drive 0 {(1-s0_level)*vdd}
Rs0b s0b_drive s0b 1k

* probe the loop
* The loop closes inside the cell, so it is measured through the INN and OUT pins. Two identical copies
* take a test current into INN and into OUT, which gives the pin impedance matrix Z. The OTA is the only
* non-reciprocal part, and its return ratio is T = z12 (z12 - z21) / (z11 z22 - z12^2). This matched a
* Tian probe on the input gate within 0.1 degree.
Xinn vdd vref vrs rst rstb cds cdsb xfer xferb selc selcb sels smp smpb s1 s1b s2 s2b s0 s0b inn_a out_a pixel_front
Itest_inn 0 inn_a dc 0 ac 1
Xout vdd vref vrs rst rstb cds cdsb xfer xferb selc selcb sels smp smpb s1 s1b s2 s2b s0 s0b inn_b out_b pixel_front
Itest_out 0 out_b dc 0 ac 1

.subckt pixel_front vdd vref vrs rst rstb cds cdsb xfer xferb selc selcb sels smp smpb s1 s1b s2 s2b s0 s0b inn out

* bias
Xbias vdd 0 vbn vbnc vbpc vbp iunit biasgen
XMiunit iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56

* detector
Idet vref det 0
Cdet det vref 40f
Rdet det vref 100G

* pixel front end
* The SFD reset takes CDS, as in the pixel.
Xinsel vdd 0 det inn node vref s1 s1b s2 s2b s0 s0b insel
Xsfd vdd 0 node vrs cds sels col sfd
Xctia vdd 0 inn vref out rst rstb cds cdsb xfer xferb selc selcb col vbn vbnc vbpc vbp ctia

* hold the operating point
* With Cint open at DC, OUT would rail while integrating. A 1 PH inductor ties OUT to INN at DC only,
* so every case starts from OUT = INN = VREF plus offset.
Lhold out inn 1e15

* comparator sampling switch, cap and wire
XMsamplen out smp sample 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsamplep out smpb sample vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCsample sample 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
Cwire out 0 10f

* column hold cap, wire and seven idle pixels
XChold col 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Ccolumn col 0 40f
Xidle1 vdd 0 col vref idle_pixel
Xidle2 vdd 0 col vref idle_pixel
Xidle3 vdd 0 col vref idle_pixel
Xidle4 vdd 0 col vref idle_pixel
Xidle5 vdd 0 col vref idle_pixel
Xidle6 vdd 0 col vref idle_pixel
Xidle7 vdd 0 col vref idle_pixel

.ends pixel_front

* off SELC and SELS switches of one idle pixel, sized as in ctia and sfd
.subckt idle_pixel vdd vss col level
XMctian level vss col vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMctiap level vdd col vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsfdn col vss level vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsfdp col vdd level col sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends idle_pixel

.control
set num_threads=1
save v(inn_a) v(out_a) v(inn_b) v(out_b)

* Run every state of the frame
* Both resets keep CDS closed and the sampling cap on OUT, with the detector on NODE (an SFD frame, the
* lightest INN) or on INN. The SFD window keeps the sampling cap on OUT, and the strobe cycle alone
* integrates without it. While the other rows are read, OUT has its least load, nothing but the wire,
* with XFER closed and S1 open.
foreach case 1 2 3 4 5 6 7 8 9
  if $case = 1
    set name = reset_sfd
    alterparam reset_level=1
    alterparam track_level=1
    alterparam transfer_level=0
    alterparam sample_level=1
    alterparam select_level=0
    alterparam s1_level=0
    alterparam s2_level=1
    alterparam s0_level=0
  end
  if $case = 2
    set name = reset_ctia
    alterparam reset_level=1
    alterparam track_level=1
    alterparam transfer_level=0
    alterparam sample_level=1
    alterparam select_level=0
    alterparam s1_level=1
    alterparam s2_level=0
    alterparam s0_level=0
  end
  if $case = 3
    set name = settle_cds
    alterparam reset_level=0
    alterparam track_level=1
    alterparam transfer_level=0
    alterparam sample_level=1
    alterparam select_level=0
    alterparam s1_level=1
    alterparam s2_level=0
    alterparam s0_level=0
  end
  if $case = 4
    set name = integrate
    alterparam reset_level=0
    alterparam track_level=0
    alterparam transfer_level=0
    alterparam sample_level=0
    alterparam select_level=0
    alterparam s1_level=1
    alterparam s2_level=0
    alterparam s0_level=0
  end
  if $case = 5
    set name = sfd_window
    alterparam reset_level=0
    alterparam track_level=0
    alterparam transfer_level=0
    alterparam sample_level=1
    alterparam select_level=0
    alterparam s1_level=0
    alterparam s2_level=1
    alterparam s0_level=0
  end
  if $case = 6
    set name = read_transfer
    alterparam reset_level=0
    alterparam track_level=0
    alterparam transfer_level=1
    alterparam sample_level=0
    alterparam select_level=1
    alterparam s1_level=0
    alterparam s2_level=0
    alterparam s0_level=1
  end
  if $case = 7
    set name = read
    alterparam reset_level=0
    alterparam track_level=0
    alterparam transfer_level=0
    alterparam sample_level=0
    alterparam select_level=1
    alterparam s1_level=0
    alterparam s2_level=0
    alterparam s0_level=1
  end
  if $case = 8
    set name = read_other_rows
    alterparam reset_level=0
    alterparam track_level=0
    alterparam transfer_level=1
    alterparam sample_level=0
    alterparam select_level=0
    alterparam s1_level=0
    alterparam s2_level=0
    alterparam s0_level=1
  end
  if $case = 9
    set name = check_transfer
    alterparam reset_level=0
    alterparam track_level=0
    alterparam transfer_level=1
    alterparam sample_level=1
    alterparam select_level=0
    alterparam s1_level=1
    alterparam s2_level=0
    alterparam s0_level=0
  end
  reset

  * run both test currents
  ac dec 40 1 1G
  let z11 = v(inn_a)
  let z21 = v(out_a)
  let z12 = v(inn_b)
  let z22 = v(out_b)
  let loop = z12 * (z12 - z21) / (z11 * z22 - z12 * z12)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  let dc_gain_db = loop_db[0]
  echo $name: loop gain $&dc_gain_db dB at 1 Hz

  * find the crossover and its phase
  meas ac crossover_$case when loop_db=0 fall=1
  meas ac phase_$case find loop_phase at=crossover_$case
  let margin = 180 + phase_$case
  let crossover_mhz = crossover_$case / 1e6
  echo $name: crossover $&crossover_mhz MHz and margin $&margin deg
  if $case <= 2
    let pm_reset_deg = margin
    print pm_reset_deg
  else
    let pm_integrate_deg = margin
    print pm_integrate_deg
  end
end
.endc

.end
