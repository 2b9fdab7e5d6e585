# Pixel layout

The pixel is drawn in Magic as one flat top cell named `pixel`, 30 um by 30 um. The leaf procedures in this
folder draw the strongarm, insel, the range latch, the SFD and the CTIA into it from the kit's device
generators, and `pixel.tcl` wires them with explicit paths. No router is used.

You build it with `make layout`, which writes `build/layout/pixel.gds` and a GDS file for each leaf that
stands on its own. The SFD and the CTIA lean on the latch's well tap and rails, so they only appear inside the
pixel. `signoff run signoff/core.toml` checks the pixel's DRC and LVS, extracts it and runs its row.

## Floorplan

| Block | Place | Notes |
|-------|-------|-------|
| Strongarm | origin (0, 0), band y 0 to 10 | Its two 8.5 um sampling MIMs have capm at x 1.66 to 10.16 and 13.44 to 21.94 |
| Insel | origin (22.8, 1.0) | Its well and substrate tap join the strongarm's strips |
| Range latch | origin (0, 10.5), band y 10.5 to 17 | Its met1 leaves a window at x 3.4 to 7.47 for the column lines |
| SFD devices | x 0 to 9.5, y 16.8 to 29.7 | Follower, reset switch and select inverter left of the column lines, select pair right of them |
| SFD MIM | capm x 3.4 to 21.4, y 10.69 to 28.69 | Its bottom-plate strip lies on the right, at x 21.6 to 23.06 |
| CTIA devices | x 9.5 to 29.5, y 18.7 to 29.5 | Under the SFD MIM and the CTIA's MIM column |
| CTIA MIMs | capm x 25.15 to 27.3, y 11.3 to 28.56 | One column, described below |

No unrelated met3 may come within 1.34 um of a capm. The SFD's node therefore reaches its devices through a
met3 island at (1.8, 21.2), left of its MIM, and comes in from insel on met4 under the plate's VSS strip. For
the same reason every drop from met4 to met2 in the CTIA lies at x 28.64 or more.

## CTIA

The CTIA's devices sit in rows under the MIMs.

| Group | Place | Notes |
|-------|-------|-------|
| Fold sources | rows at y 20.45 and 23.1, x 10.7 to 20.1 | Four fingers per side on shared gates, B A A B below and A B B A above |
| Input pair | row at y 26.25 on the fold's pitch | A B B A between two dummy gates, VREF gates contacted below and INN above |
| Tail | x 23.64, y 26.0 | Two fingers, VBN in li out to x 27.15 and on met2 to its drop |
| Sink mirror | rows at y 27.95 and 29.15, x 18.3 to 26.9 | Two long fingers under one poly plate, the NMOS cascodes at x 28.1 ending each row |
| PMOS cascodes | x 21.44, y 20.5 and 23.05 | At the right end of the fold rows |
| T-switches | columns at x 23.16 to 28.16, NMOS at y 19.95, PMOS at y 21.05 | XFER, RST and CDS halves, with their guards at y 22.35 |
| Selection switches | x 27.8 to 29.0, PMOS at y 24.25, NMOS at y 26.46 | Load and column switches, joined in three columns |

The NMOS T-switches sit in a pocket of substrate cut from the well (x 22.45 to 29.4, below y 20.53), so their
gates reach the row lines in poly. The selection switches' PMOS row lies in a tongue of the well at
x 27.6 to 29.4, up to y 24.93.

The MIM column holds, from the bottom, Cload (2.15 x 4.2 um), a dummy, CX (2 x 2 um), Cint (2.15 x 2.15 um)
and a dummy. Each dummy shares the bottom plate of its neighbour, so CX and Cint have a dummy on their far
sides, and each dummy's top plate is tied to its bottom plate.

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
| VBPC, VBP, VBN, VBNC | met5, 1.6 um wide | y 18.4, 21.6, 24.8 and 28.0 |
| VSS | met1 | y 0 to 0.3 and y 29.7 to 30 |
| SMP, SMPB | met1 | y 0.6 and 9.0 |
| SEL, INT, LRN, FSFD, CMP | met2 | y 11.11, 13.89, 14.35, 14.81 and 15.79 |
| RST, RSTB, XFER, XFERB, CDSB, CDS | met1 | y 17.10, 17.38, 17.66, 17.94, 18.22 and 18.50 at the edges |
| DET | met5 pad | x 24.975 to 28.575, y 0.8 to 4.4 |

The column lines cross the latch on met2 through its window, where the latch's tracks and rails dip to
met1 bridges. Crossings of the column lines in the SFD's band are on met1. Over the CTIA the six gate lines
spread to a pitch of 0.34 um, so that the switches can drop a via onto any of them.

The bias lines run along the rows on met5, because the MIMs leave no met3 free for a column line to come down
into the CTIA. Each drops at x 28.5 through a via4 and a met3 pad to met2.

## Nets inside the CTIA

| Net | Path |
|-----|------|
| INN | met4 riser from insel at x 24.36 to 24.69, to Cint's top plate at y 23.8; met1 lift at x 24.66 from the T-switches; met2 at y 27.2 to the pair and at y 23.7 to its drop |
| X | li between the T-switch rows, met2 at y 20.4 to its drop, met4 to CX's top plate |
| OUTC | met2 from the strongarm to the pixel's corner at (9.5, 27.8), along y 29.1 to Cint's strip and the selection switches; met1 lift at x 26.66 from the T-switches and met2 at y 27.0 |
| COL | met2 along y 29.62 from the SFD's select pair to x 29.25, then down to the column switch |
| SELC, SELCB | met2 from the latch's top edge, up x 21.62 and 21.2 and across at y 25.52 and 25.97, passing under the fold's left track in met1 |
| load | met4 lane at x 29.7 from Cload's top plate to its drop at y 24.4, met2 to the PMOS row |
