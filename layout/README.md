# Pixel layout

The pixel is drawn in Magic as one flat top cell named `pixel`, 30 um by 30 um. The leaf procedures in this
folder draw the strongarm, insel, the range latch and the SFD into it, and `pixel.tcl` wires them with
explicit paths. The CTIA's region is kept empty until a CTIA leaf that fits it exists.

You build it with `make layout`, which writes `build/layout/pixel.gds` and a GDS file for each leaf that
stands on its own. The SFD leans on the latch's well tap and VSS rail, so it only appears inside the pixel.

## Floorplan

| Block | Place | Notes |
|-------|-------|-------|
| Strongarm | origin (0, 0), band y 0 to 10 | Its two 8.5 um sampling MIMs have capm at x 1.66 to 10.16 and 13.44 to 21.94 |
| Insel | origin (22.8, 1.0) | Its well and substrate tap join the strongarm's strips |
| Range latch | origin (0, 10.5), band y 10.5 to 17 | Its met1 leaves a window at x 3.4 to 7.47 for the column lines |
| SFD devices | x 0 to 9.5, y 16.8 to 29.7 | Follower, reset switch and select inverter left of the column lines, select pair right of them |
| SFD MIM | capm x 3.4 to 21.4, y 10.69 to 28.69 | Its bottom-plate strip lies on the right, at x 21.6 to 23.06 |
| CTIA region | x 9.5 to 29.5, y 18.7 to 29.5 | Empty |

No unrelated met3 may come within 1.34 um of a capm. The SFD's node therefore reaches its devices through a
met3 island at (1.8, 21.2), left of its MIM, and comes in from insel on met4 under the plate's VSS strip.

## Lines across the pixel

Column lines run vertically so that pixels abut in a column, and row lines run horizontally so that pixels
abut in a row. Each port is labelled on its metal in the top cell.

| Line | Layer | Place |
|------|-------|-------|
| COL | met2 | x 4.07, stepping to 3.72 between y 17.5 and 29.2 |
| VRS | met2 | x 4.35 |
| VDD | met2, 0.26 um wide | x 4.91, with the strongarm's rail at y 9.35 to 9.85 and the latch's rail at y 16.09 to 16.8 |
| VREF | met2 | x 5.47 |
| RBL | met2 | x 6.03 |
| VTH | met2 | x 6.45 at both edges, x 6.59 between y 10.3 and 29.6 |
| VBN, VBNC, VBPC, VBP | met5, 1.6 um wide | x 1.5, 8.6, 15.0 and 22.1 |
| VSS | met1 | y 0 to 0.3 and y 29.7 to 30 |
| SMP, SMPB | met1 | y 0.6 and 9.0 |
| SEL, INT, LRN, FSFD, CMP | met2 | y 11.11, 13.89, 14.35, 14.81 and 15.79 |
| RST, RSTB, XFER, XFERB, CDSB, CDS | met1 | y 17.10, 17.38, 17.66, 17.94, 18.22 and 18.50 |
| DET | met5 pad | x 24.975 to 28.575, y 0.8 to 4.4 |

The column lines cross the latch on met2 through its window, where the latch's tracks and rails dip to
met1 bridges. Crossings of the column lines in the SFD's band are on met1.

## CTIA region

The CTIA has to fit the region above the gate lines and take its nets from these points.

| Net | Layer | Point |
|-----|-------|-------|
| INN | met4 | (24.52, 18.7), end of the riser from insel |
| VREF | met4 | (26.1, 18.7), end of the riser from insel |
| OUTC | met2 | (9.5, 29.3), end of the track from the strongarm |
| COL | met2 | (9.5, 23.5), stub from the select PMOS's COL column |
| SELC | met2 | (20.535, 17.0), the latch's output at its top edge |
| VDD | met2 | the latch's VDD rail below the gate lines, reached on met2 right of x 17.8 |
| VSS | met1 | the top rail, or the SFD MIM's VSS strip on met4 at x 22.56 to 23.04 |
| Gate lines | met1 | a via from met2 anywhere along them, and on RST only right of x 17.8 |
| Bias lines | met5 | a via4 anywhere along them |

Met3 and met4 are taken over the SFD MIM up to x 21.4, and met3 up to x 23.06 by its strip. A CTIA MIM must
keep its capm 1.34 um from any unrelated met3, which includes that strip.
