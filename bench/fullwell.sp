SFD full well with the column load

* supply and pins
Vsupply vdd 0 {vdd}
Vref vref_pin 0 1.2
Rref vref_pin vref 100
Vrs vrs_pin 0 0
Rrs vrs_pin vrs 100

* controls through 1 kOhm with 2 ns edges
Vrst rst_drive 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
Rrst rst_drive rst 1k
Vsel sel_drive 0 {vdd}
Rsel sel_drive sels 1k
Vrbl rbl_drive 0 {vdd}
Rrbl rbl_drive rbl 10k
Vpre pre_drive 0 0
Rpre pre_drive pre 1k
Vsh sh_drive 0 {vdd}
Rsh sh_drive sh 1k
Voff off_drive 0 0
Roff off_drive sels_off 1k

* bias cell with the thdac input diode on IUNIT
Xbias vdd 0 vbn vbnc vbpc vbp iunit biasgen
XDiode iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=31 l=4 nf=31 ad=8.99 as=8.99 pd=80.0 ps=80.0

* detector on the SFD node
Idet vref node 3n
Cdet node vref 40f
Rdet node vref 100G

* pixel under test and seven idle pixels held in reset
Xpixel vdd 0 node vrs rst sels col sfd
Xidle1 vdd 0 idle_node1 vrs vdd sels_off col sfd
Xidle2 vdd 0 idle_node2 vrs vdd sels_off col sfd
Xidle3 vdd 0 idle_node3 vrs vdd sels_off col sfd
Xidle4 vdd 0 idle_node4 vrs vdd sels_off col sfd
Xidle5 vdd 0 idle_node5 vrs vdd sels_off col sfd
Xidle6 vdd 0 idle_node6 vrs vdd sels_off col sfd
Xidle7 vdd 0 idle_node7 vrs vdd sels_off col sfd

* column wire, 8 x 30 um
XCwire col 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* column circuit and its 1 pF output load
Xcolumn vdd 0 col rbl pre sh vbp vbn out vref colsh
XCout out 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.control
save v(col) v(node)
tran 50n 400u 0 100n
linearize v(col) v(node)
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
meas tran node_full find v(node) at=t_full

* convert the charge to millions of electrons
let charge_me = current * (t_full - release) / 1.602e-19 / 1e6
echo col_start_v = $&col_a
echo col_full_v = $&col_full
echo node_full_v = $&node_full
echo charge_me = $&charge_me
.endc

.end
