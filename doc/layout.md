# Comparator layout

The comparator core (spice/comparator.sp) is drawn by layout/comparator.tcl, a Magic script
that places the kit's device generators (`sg13g2::sg13_lv_nmos_draw`, `sg13_lv_pmos_draw`) and
wires them with rectangles and the kit's via procedures. There is no router: each wire and via
is written out. The cell is 13.44 um by 40.20 um, 540.29 um2, with 69.5 fF of extracted wiring.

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

## Rings and metal

A substrate ring of pSD taps runs round the whole core, with two more tap stripes across it,
under the power-down row and under the latch, so no nMOS diffusion is more than a few um from
a tie. The well holds the latch pMOS row and the loads; an ntap ring runs round the loads, and
its lower side, between the two pMOS rows, also takes the latch's sources. VSS and VDDA are the
Metal1 of these taps.

Metal1 is used in the devices, the taps and the drops from source columns to them; Metal2
runs up and down, Metal3 across and Metal4 carries the trunks (TAIL and CS on the axis, PA and
PB, PDI and PDIB at the sides, VBN). INP and INN are labelled on Metal3 at the cell's sides,
CLKC and PDI on Metal3, OUTP and OUTN on Metal4, VBN on the tail's gate bar, VSS and VDDA on
the tap Metal1.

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
against the last run with the schematic and its estimated wire loads (commit 89e8db5), the
worst delay went from 1.88 to 2.56 ns (ss_cold), the offset sigma over 30 samples from 2.95 to
3.14 mV (ff_hot), and the noise estimate from 0.336 to 0.301 mV rms (ss_hot). The drawn
wiring puts more capacitance on PA and PB (12.5 fF against the 3 fF estimates) and on XA and
XB (5.7 fF against 2 fF) than the schematic carried. That slows the preamplifier (its output
RC is 1.76 ns at ss_hot), and it also narrows the preamplifier's noise bandwidth and lowers the
latch's kT/C, so the noise estimate falls while the delay grows. The kit-rule check
(`make kit-rules`) finds no violation of LU.b or the wide-line spacing in this layout. The fault tests/faults/layout_dropped_via.patch leaves out the
Via2 that joins one input finger's gate to INP; LVS reports the floating gate.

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
