# All-pass section: floorplan

## 1 Design

layout/allpass.py draws the all-pass section from the kit's PCells (nmos, pmos,
cmim, rppd, ptap1, ntap1) with `make layout`, which writes
build/gds/allpass.gds and the conveyor alone in build/gds/ddcc.gds. Device W, L
and ng, C1 and the zero slice come from cells/ddcc.spice and cells/allpass.spice. The
placement and the wiring are written out by device name in the script. When
the schematic no longer fits them (for example a changed ng), the script
prints the reason on stderr and exits with status 1. klayout -zz drops the text
of a SystemExit and exits 0, so the script ends through os._exit, and the
layout rule of the Makefile also checks that both GDS files were written.

The conveyor is drawn once and placed three times (ddcc2, ddcc3, ddcc1 from the
left). C1 and the zero slice sit at the left end, away from the squarers, which
take I and Q at the right end. The slice (allpass_zero) stands left of ddcc2
below C1 and is drawn by the same row and trunk code as the conveyor. C1's
bottom plate sits on the XZ bus, and its top plate reaches the VC bus through a
Metal3 riser at its right. Every port of allpass is labelled on its Metal4 bus in the
top cell.

## 2 Conveyor

The conveyor is built in rows from the bottom. Each row sits on its tap strip
and ends at the Metal3 trunks on the right, and its Metal2 channel lies above
it.

| Row | Contents | Tap |
|---|---|---|
| Sinks | X and Z sink slices in two columns, interleaved X, Z, Z, X and mirrored between columns, and the replica sink in a third column, with a dummy at each end of every column | ptap column beside each column |
| Followers | replica follower in two halves around the follower slices, mirrored about the centre, dummies at both ends, and the fold devices (two fingers each) | ptap strip |
| Switches | slice switches in the well tied to D | ntap (D) |
| Mirrors | tails (four fingers each), PMOS mirror (two), cascodes (eight), Z mirror as dummy, D, Z, Z, D, dummy | ntap (VDD) |
| Inputs | each input pair common-centroid (A, B, B, A) in its own well | ntap (S1, S2) |

The zero slice has three rows of its own. Its sink units stand in two columns of
12 and 11 units with a dummy at each end, and the second column also holds the
two units of the gate stack's diode (xzn), whose gate and drain line runs right
of the XZ line. Its 46 follower fingers form one piece between the two halves
of the gate stack's replica (xzr, three fingers each) and two dummies on a
ptap strip, and the MOS capacitor on ZG (xzc) ends that row. The PMOS feed of
the stack (xzp) stands alone in an n-well row on top.

Every sink unit is 0.6 um by 3 um with two fingers, so the X and Z lines of a
sink column run between the drain and the far source of each unit. The units
of a column are stacked 1 um apart. Neighbouring pieces with one gate net share
one poly bar with a single contact. Signal tracks, trunks and buses have a free
pitch on each side.

## 3 Checks

The section and the conveyor pass the kit's DRC and LVS in `signoff run
signoff/allpass.toml`. The project's own check, `make rules`
(layout/check_rules.py), measures LU.b and the wide-line spacing rules on
build/gds/allpass.gds. Its run on the drawing with the zero slice and its
gate stack gave a worst N+ distance to a substrate tie of 7.66 um against
20 um, and no wide-line spacing violation. The section measures 379.9 um by
127.4 um.
