# Comparator layout

The comparator core (spice/comparator.sp) is drawn by layout/comparator.tcl, a Magic script
that places the kit's device generators (`sg13g2::sg13_lv_nmos_draw`, `sg13_lv_pmos_draw`) and
wires them with rectangles and the kit's via procedures. There is no router: each wire and via
is written out. The cell is 13.44 um by 139.25 um, 1,871.5 um2 (540.29 um2 before the offset
trim); the trim takes the lower 99.3 um.

![comparator layout](comparator_layout.png)

## Floorplan

From the bottom: the tail's twelve w=4u l=1u units in two rows of six fingers, sources on the
outer and every second column, gate bars joined at the left end as VBN; the power-down row with
MSW (two 2 um fingers, TAIL in the middle, CS outside) and, at the left, MNI and MVB; the input
quad; the latch's nMOS row; a gate channel; the latch's pMOS row; and the loads in the well above.

The input pair is a common-centroid quad. Each side's two 4 um fingers sit on a diagonal, A B
in the upper row and B A in the lower, and each row shares its CS diffusion between the A and
the B finger, so both sides have their centroid on the cell's axis. INP and INN cross in the
channel between the rows through four Metal2 links. The drains are gathered by a short Metal3
track over the upper row and a long one over the lower row for each side, so PA and PB see the
same wiring. The dummies at the row ends are devices of their own (w=4u l=1u) with gate, source
and drain on VSS, which LVS drops as shorted devices.

Everything else is mirrored about the quad's axis: the loads M3A/M4A/MUA against M3B/M4B/MUB,
the latch halves, the reset devices and the buffers. The preamplifier's A half lies left, the
latch's A half right, because MLIA takes PB: PA and PB then run straight up as Metal4 trunks
at x = -1.71 and +1.71 um to the latch inputs and the loads, with no crossing.

## Offset trim

The trim (Comparator and bias: hand design, section Offset trim) lies below the tail inside
the same substrate ring, which closes 99.3 um under the old bottom edge; the old bottom strip
stays as a tap stripe between the tail and the trim. From the top, one band a bit, bit 6 first,
each followed right away by that bit's units:

- **Switch band.** The bit's two steering switches sit either side of the axis with their
  sources facing each other across it, joined by a Metal1 bar: that bar, a Metal1 drop on the
  axis and a Metal2 line down to the units are the bit's whole drain node TDk. The switches'
  drains, on the outer side, reach the PA and PB trunks by equal Metal3 jogs. The bit's inverter
  lies on the right, its NMOS beside the PB switch and its PMOS in a well column along the right
  edge, whose ntap strip takes VDDA from the well stripe above on a Metal4 trunk at x = 5.45 um.
  TRIMk runs on Metal3 across the band from its pin at the left edge to the PA switch's gate and
  the inverter's gates; TRIMBk returns on Metal3 to the PB switch's gate, right of the axis, so
  neither crosses the other switch. A substrate tap stripe closes the band.
- **Units.** Right under the band, the bit's units in one block, gate bar on top (VBN, out to a
  Metal4 trunk at the left), drains on a Metal2 track over the row, sources down to a Metal1 TS
  rail under the row and onto the TS trunk (Metal4 on the axis). Bit 6 is a row of four 7.2 um
  fingers, a row of three and two rows of two narrow fingers (5.0 with 1.9 um, 3.2 with 1.9 um,
  tops aligned under one gate bar), the copies of bits 2 to 0 and the balance unit; bit 5 is one
  row of four, bit 4 two fingers, bit 3 one, bits 2 and 1 one narrower finger each on the axis,
  and bit 0's finger and the balance unit's mirror each other in the last row, the balance
  unit's drain on PB by a Metal3 jog. In the four-finger rows TDk takes the two inner drain
  columns; bit 6's further rows reach TDk by two Metal2 lines either side of the axis. The units
  are not spread for common centroid: the gradients over the trim's height are far below a
  finger's mismatch, and the calibration trims what is left; the spread's trunks were what made
  the drain nodes large.
- **PA and PB** are two Metal4 trunks at x = -1.71 and +1.71 um, mirror images about the axis,
  from the input quad past every band to the last unit row, with the same crossings.
- **Source.** XMTS, two 4 um fingers at l = 1 um as in the tail, sits above the new bottom strip,
  VSS outside, TS in the middle.

In the extraction at commit 3b2c09c the core has 95 devices (and 4 shorted dummies), against
201 with 0.9 um units. PA and PB carry 22.6 and 23.4 fF of wiring (PB also the balance unit's
jog), and the TDk nets 1.07, 1.12, 1.37, 1.68, 1.84, 3.17 and 10.18 fF for bits 0 to 6, against
6.5 to 24.3 fF with the trunks; at mid-code that is 10.18 fF on PA against 10.25 fF on PB. With
the units' drain junctions and gate overlap the drain nodes still load PA and PB (Design
failures, section Offset trim).

## Rings and metal

A substrate ring of pSD taps runs round the whole core, with two more tap stripes across it,
under the power-down row and under the latch, so no nMOS diffusion is more than a few um from
a tie. The well holds the latch pMOS row and the loads; an ntap ring runs round the loads, and
its lower side, between the two pMOS rows, also takes the latch's sources. VSS and VDDA are the
Metal1 of these taps.

Metal1 is used in the devices, the taps and the drops from source columns to them; Metal2 runs
up and down, Metal3 across and Metal4 carries the trunks (TAIL and CS on the axis, PA and PB,
PDI and PDIB at the sides, VBN, and TS in the trim). INP and INN are labelled on Metal3 at the
cell's sides, CLKC and PDI on Metal3, OUTP and OUTN on Metal4, VBN on the tail's gate bar, VSS
and VDDA on the tap Metal1.

## Balance of the wiring

The delay bench asks for the right decision at 0.1 mV, so the wiring must not add an offset of
that size. The first drawn core failed it: the XA track of the latch's gate channel ran beside
the CLKC track and took 0.98 fF from it against 0.16 fF for XB, and the clock edge kicked XA.
XB and XA now lie either side of CLKC (1.00 fF each); the PA and PB landings below the XB
track have copies above the XA track; LCS runs on Metal2 under the latch row rather than near
the channel; the PDIB line that crosses the B loads has a VDDA mirror under the A loads; and the
load gate tracks are ordered PDI, PA, PB, PDIB so that each of PA and PB has one static neighbour
along its length. In the extraction (`signoff extract signoff/comparator.toml comparator`) PA
and PB carry 12.46 fF and 12.52 fF of wiring, XA and XB 5.68 fF and 5.73 fF.

## Results

With the offset trim drawn as one block a bit, from `signoff run signoff/comparator.toml` at
commit 3b2c09c: DRC has no error, LVS matches, the extraction passes and the dropped via is still
caught, but comp_delay gives no value at any corner, since a 0.1 mV case still decides wrongly
with the trim at mid-code (Design failures, section Offset trim), so the run ends SIGNOFF OPEN
on that pending row. The kit-rule check finds no violation. The figures below the trim are
those of the core before it.


From `signoff run signoff/comparator.toml` at commit e1b7c07: DRC has no error, LVS matches,
the extraction (parasitics "c") passes, and the one row holds at all four corners.

| corner | comp_delay at 1 mV, extracted (ns) | schematic (ns) |
|---|---|---|
| tt | 0.775 | 0.518 |
| ss_cold | 2.56 | 1.59 |
| ss_hot | 1.90 | 1.19 |
| ff_hot | 0.494 | 0.340 |

The limit is 12 ns. The schematic column is `signoff sim signoff/comparator.toml comp_delay
--corner CORNER --schematic`, without wire loads. In the whole sign-off at the same commit,
against the last run with the schematic and its estimated wire loads (commit 89e8db5), the worst
delay went from 1.88 to 2.56 ns (ss_cold), the offset sigma over 30 samples from 2.95 to 3.14 mV
(ff_hot), and the noise estimate from 0.336 to 0.301 mV rms (ss_hot). The drawn wiring puts more
capacitance on PA and PB (12.5 fF against the 3 fF estimates) and on XA and XB (5.7 fF against 2
fF) than the schematic carried. That slows the preamplifier (its output RC is 1.76 ns at
ss_hot), and it also narrows the preamplifier's noise bandwidth and lowers the latch's kT/C, so
the noise estimate falls while the delay grows. The kit-rule check (`make kit-rules`) finds no
violation of LU.b or the wide-line spacing in this layout. The fault
tests/faults/layout_dropped_via.patch leaves out the Via2 that joins one input finger's gate to
INP; LVS reports the floating gate.

## Rebuilding

    make layout                                     # build/layout/comparator.gds
    signoff extract signoff/comparator.toml comparator   # match and build/extracted/comparator.spice
    signoff run signoff/comparator.toml             # DRC, LVS, extraction, comp_delay, the fault
    make layout-png                                 # this page's picture

The generators' own vias are not used everywhere. On devices under 0.5 um wide they break Metal1
and Via1 spacing; on gates they leave Metal2 under its minimum area, and the joined gate bars of
multi-finger devices break Metal2 spacing. The script therefore draws those vias itself, with
pads of minimum area. The contacts of crossing tap strips stop short of each other, whose
contact rows would otherwise break the contact spacing.
