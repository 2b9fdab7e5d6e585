Drawn pixel at rest in reset, power from its own supply

* supplies and references
* The pixel has a supply of its own, so the bias diodes are left out of its power.
VDD vdd 0 {vdd}
VPIXEL vdd_pixel 0 {vdd}
VREF vref 0 1.2
VRS vrs 0 0
VTH vth 0 1.13

* bias lines from ideal 200 nA currents into diodes as the bias cell draws them
* The row then depends on the drawn pixel alone, not on the bias cell's spread.
Ivbn vdd vbn 200n
XMvbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
Ivbp vbp 0 200n
XMvbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
Ivbnc vdd vbnc 200n
XMvbnc vbnc vbnc ncasc_foot 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMfoot ncasc_foot vbnc 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
Ivbpc vbpc 0 200n
XMvbpc vbpc vbpc pcasc_head vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMhead pcasc_head vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=20 ad=0.41 as=0.41 pd=3.38 ps=3.38

* reset, reset sample and window held, latch released after 1 us
Vrst rst 0 {vdd}
Vrstb rstb 0 0
Vcds cds 0 {vdd}
Vcdsb cdsb 0 0
Vxfer xfer 0 0
Vxferb xferb 0 {vdd}
Vsmp smp 0 {vdd}
Vsmpb smpb 0 0
Vint int 0 {vdd}
Vlrn lrn 0 pwl(0 0 1u 0 1.003u {vdd})
Vcmp cmp 0 0
Vfsfd fsfd 0 0
Vsel sel 0 0

* detector and column
Cdet det vref 40f
Rdet det vref 100G
Ccolumn col 0 40f
Rcolumn col vref 100G
Crbl rbl 0 36f
Rrbl rbl 0 100G

* pixel under test
Xpixel vdd_pixel 0 det vref vrs vth rst rstb cds cdsb xfer xferb smp smpb cmp lrn int fsfd sel col rbl vbn vbnc vbpc vbp pixel

.control
set num_threads=1

* Average the pixel's supply current once the loop and the latch have settled
tran 10n 5u
meas tran pixel_current avg i(vpixel) from=4u to=5u
meas tran pixel_supply find v(vdd_pixel) at=5u
let static_uw = -pixel_current * pixel_supply * 1e6
print static_uw
.endc

.end
