Drawn core
==========

mixer_core (rf_gm, lo_quad and fold_out) is drawn by layout/mixer_core.tcl,
which Magic runs in batch (`make layout`) to write build/layout/mixer_core.gds
and build/layout/mixer_core.paths, the list of the arrays and straps that
carry DC current. The core is 113 µm wide and 121 µm tall. The signal flows
from the bottom edge to the top.

Arrangement
-----------

The VSS rail (metal2, 1 µm) runs along the bottom edge, with the 100 Ω
termination, the RF pins and IBRF above it. The DC blocks sit either side of
the row that holds the RF pair and its mirror reference, with the gate bias
resistors and R4 between them. A
shield row separates the DC blocks from the LO couplers, which sit either side
of the quad row and its two LO bias resistors. Above the quad come the CM
sense resistors, the loads, the cascode row and the source row (M7, M8, M11
and M12), and the CMFB degeneration resistors under the VDD rail (metal4,
2 µm) on the top edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - RFP, RFN
     - metal4
     - bottom edge, x = ∓22.5 µm
   * - IBRF
     - metal3
     - bottom edge, centre
   * - VSS
     - metal2
     - bottom edge, centre
   * - LOP, LON
     - metal4
     - left and right edges at the quad row
   * - VLO
     - metal4
     - right edge, above the LO coupler
   * - FP, FN
     - metal4
     - left and right edges above VLO
   * - IFP, IFN
     - metal3
     - left and right edges at the sense resistors
   * - CMS
     - metal4
     - right edge above FN
   * - VBP, VCMFB, VCAS
     - metal3
     - top edge
   * - VDD
     - metal4
     - top edge, centre

Matching
--------

The pair M1 and M2 and the mirror reference M3 of rf_gm share one row of 34
fingers, A BB AA CC BB AA CC BB CC CC AA CC BB AA CC BB AA B with A for M1, B
for M2 and C for the reference, and an all-VSS dummy device at each end. Read
from the other end the row swaps A and B and keeps C, so the three centroids
coincide, and the reference sees the same gradients as the pair that copies
it. The quad repeats
M3 M5 M6 M4 M4 M6 M5 M3 five times in one row with a dummy pair at each end,
and its gate contacts alternate between the top and the bottom of the row, so
each LO phase is contacted on both sides and has one near and one far gate
track. M7 and M8 are interdigitated in two halves with M11 and M12
(pfet_01v8_lvt, as M11 M12 M11 in fingers of 16 µm) between them, the cascodes are interdigitated, and the loads and sense resistors are
interleaved between dummies.

The quad centroids were read from the device coordinates of the sign-off's
extraction (`signoff extract signoff/mixer_core.toml mixer_core`, the
flattened .ext file), each device taken as the mean position of its ten
fingers.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Centroid x
   * - M3 (GLP, SP to OP)
     - 10
     - -0.075 µm
   * - M4 (GLN, SP to ON)
     - 10
     - -0.075 µm
   * - M5 (GLN, SN to OP)
     - 10
     - -0.075 µm
   * - M6 (GLP, SN to ON)
     - 10
     - -0.075 µm

The common offset of -0.075 µm is half a gate length, because the extraction
places each finger at the corner of its gate.

Current density
---------------

The sign-off checks no current density, so the script sizes every via array
and strap on a DC path from a table of branch currents at its top. The
currents lie about a tenth above those that layout/branch_currents.tcl reads
from an operating point of the extracted core at the fast corner (1.98 V,
85 °C, resistors low), where the pair and the fold sources carry the most,
with VCMFB at VSS so that the CMFB part carries its most, at trim codes
000000 and 111111 (`signoff sim signoff/mixer_core.toml current_table
--corner fast`). The row current_table fails when any branch reads more than
its entry. A cut count or strap width is the branch current times a margin of 1.5
over the kit's average DC limit at 90 °C (technology LEF of sky130_fd_sc_hd):
0.36 mA per mcon, 0.29 mA per via1, 0.48 mA per via2 or via3, 2.8 mA/µm of
metal1 or metal2 and 6.8 mA/µm of metal3 or metal4.

.. list-table::
   :header-rows: 1

   * - Branch
     - Table (mA)
     - Read (mA)
     - Path
     - Worst ratio
   * - pair_drain
     - 0.54
     - 0.498
     - DP and DN risers (metal3) and their via2 arrays at the pair and the quad
     - 0.56
   * - pair_source
     - 0.85
     - 0.764
     - the VSS track (metal2, 0.46 µm) of the pair and its reference, at each end
     - 0.66
   * - vss_trunk
     - 0.85
     - 0.764
     - metal2 trunks (0.6 µm) from the row's VSS track to the rail
     - 0.51
   * - mirror
     - 0.58
     - 0.532
     - IBRF through R4 to the reference, via arrays at both resistor heads
     - 0.67
   * - quad_drain
     - 0.55
     - 0.502
     - via2 arrays on the quad's FP and FN tracks and the risers up to the cascode row
     - 0.57
   * - fold_source
     - 0.90
     - 0.823
     - FP and FN risers (metal3) from the cascode row to the source row, and their via2 arrays
     - 0.62
   * - cascode
     - 0.38
     - 0.343
     - taps on the cascode row's IFP and IFN tracks
     - 0.40
   * - load
     - 0.38
     - 0.343
     - IF risers, the via arrays of both load heads and their VSS straps
     - 0.66
   * - cmfb
     - 0.34
     - 0.309
     - degeneration resistor heads and straps to SCP, SCN and VDD
     - 0.59
   * - vdd_strap
     - 0.90
     - 0.817
     - four metal4 straps (1 µm) with 2 × 2 via3 and via2 arrays on both VDD tracks of the source row
     - 0.47
   * - vdd_rail
     - 1.80
     - 1.634
     - VDD rail (metal4, 2 µm)
     - 0.13
   * - vss_rail
     - 2.40
     - 2.200
     - VSS rail (metal2, 1.29 µm)
     - 0.66

layout/current_density.py reads the built GDS, the paths list and the table,
and prints for each branch its worst ratio of current to capacity and the
worst of all as current_density_ratio. A listed array is judged by the cuts
found in its box, a strap by its narrowest width, and the cut clusters found
within 0.8 µm of either end of a strap are judged against the strap's
current as well, so an array that is drawn as one cut at the end of a riser
fails even when the script no longer lists it. The check fails when the GDS,
the list or the table cannot be read, when a listed array or strap has no
cut or metal, or, under the sign-off, when the netlist that the sign-off
simulates holds no subcircuit of the GDS's top cell. It covers the paths in the list. The per-finger tracks of the
rows are not listed, because each of their cuts carries the current of one or
two fingers (0.1 mA or less). The worst figure is 0.67 (the current_density
bench of signoff/mixer_core.toml, bound 1.0 by the row of the same name), at
the via1 array on the IBRF head of R4. The fold riser is listed as two
straps, quad_drain below the cascode tap and fold_source above it, and the
cascode tap is sized for fold_source, because the check judges the cuts at a
strap's end against the strap's current. The same table applied by hand to the earlier
layout, which drew every via as one cut, gives 1.86 for the pair's sources
(0.54 mA through one via1 into the ring on each side) and 1.50 for the fold
nodes' taps on the source row.

The planted fault fold_tap_single_cut draws the fold nodes' taps on the source
row as single via2 cuts again, which puts the table's 0.90 mA through a cut
rated for 0.48 mA and misses the row
(`signoff sim signoff/mixer_core.toml current_density` in a copy of the
project with the patch applied and `make layout` run).

Grounds and supply
------------------

Every guard ring and tap ties to VSS, and none carries supply or signal
current. The pair's sources leave along their own VSS track to two metal2
trunks that run straight to the VSS rail, and the pair's ring ties to each
trunk at one point. The quad ring and its two resistor rings tie to the side
rails through their own metal2 strap, apart from the RF ring. VDD reaches the
source row through four metal4 straps that land through metal3 pads and via
arrays on both VDD tracks of the row. The n ring ties to the straps at its top
edge only and carries no current. The cascode row shares that well, and its
ring is joined to the source row's ring in metal1.

LO isolation
------------

The LO reaches the RF pins through the devices only. Between each LO coupler
and the DC block below it a shield of metal4, metal3, metal2 and metal1 runs
over a substrate tap, and ties to the side rail on its own metal2. The DC
blocks sit 1.5 µm lower than before to leave the 1.34 µm that
the kit requires between a MIM cap and unrelated metal3. VLO leaves both LO
bias resistors on metal4 and joins above the quad row, so it passes no RF net.
The extraction holds no coupling capacitance between an LO net (LOP, LON, the
quad gates, VLO) and an RF net (RFP, RFN, GP, GN).

lo_at_rf_dbm is the LO tone across RFP and RFN into 100 Ω. The gain window of
core_gain gives it on the mismatch-free extracted core, where it reads the
floor of a symmetric netlist. The table comes from the core_gain runs of the
spec check that `signoff run signoff/mixer_core.toml --only
lock,drc,lvs,faults -j 2` made before the common-mode repair (extracted
core, capacitance only), and the CI run of eedeeb4 reads -138.9 to
-141.7 dBm there. The row lo_at_rf judges the leak over mismatch instead
(below).

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 °C
     - 85 °C
   * - typical
     - -142.0 dBm
     - -139.7 dBm
   * - slow
     - -141.3 dBm
     - -139.1 dBm
   * - fast
     - -142.4 dBm
     - -139.9 dBm

The layout before the shields gave -65.7 dBm and -65.6 dBm at typical
(`signoff sim signoff/mixer_core.toml core_gain --corner typical`).
The schematic core gives -153.4 dBm and -144.6 dBm at typical
(`signoff sim signoff/mixer_core.toml core_gain --corner typical
--schematic`), so the drawn core now adds little. Figures this far down are
close to the numerical floor of the transient.

The leak that remains is set by the mismatch of the quad and the pair. The
row lo_at_rf therefore reads benches/lo_leak.sp, the whole IP with the LO
alone (RF sources silent, RST_N low) and a DFT of RFP - RFN over 400 ns to
600 ns, 490 LO periods after the common-mode loop has settled, over 10
mismatch samples at every corner, and holds it at -85 dBm or less. In the CI
run of eedeeb4 the worst samples read -95.0 dBm at typical, -94.4 dBm at slow
and -95.9 dBm at fast, and the best -119 to -120 dBm.

Termination
-----------

The 100 Ω termination is three parallel strips of res_high_po, 5.73 µm wide
and 4.0 µm long. Each strip is 300 Ω, of which the body is 241 Ω (80 %) and
the contact head 59 Ω, because the kit's model gives a head of 346 Ω·µm over
the strip's width. A single strip of 5.73 × 0.51 µm was 58 % head, whose temperature
coefficient the model leaves out. RFP takes the lower heads and reaches its
pin on metal4, and RFN takes the upper heads and joins the bottom plate of its
DC block on metal3. S11 (`signoff sim signoff/cismix.toml s11 --corner
typical` and `--corner slow,fast`, extracted core) is -30.4 dB and -31.0 dB
at typical, -25.2 dB and -22.2 dB at slow and -20.5 dB and -23.0 dB at fast,
at -40 °C and 85 °C. The worst corner lost about 2 dB against the single
strip (-22.3 dB in the datasheet), because the three strips load each pin
with more poly, and stays 10 dB inside the limit of -10 dB.

Resistive extraction
--------------------

`make layout-rc` extracts the core with resistance and capacitance and with
capacitance only, from configuration copies under build/layout_rc, and runs
the gain case of core_gain at its operating point at typical with the LO and
RF at rest. The gain transient itself does not finish on the resistive netlist
(about 26,000 resistors) within the bench's 30 minutes.

.. list-table::
   :header-rows: 1

   * - Figure
     - C, -40 °C
     - RC, -40 °C
     - C, 85 °C
     - RC, 85 °C
   * - supply current of the gain case (mA)
     - 1.5384
     - 1.5175
     - 1.6387
     - 1.6150
   * - CMFB gate VCMFB (V)
     - 0.63948
     - 0.63741
     - 0.76894
     - 0.77763
   * - fold node FP (V)
     - 1.3881
     - 1.3873
     - 1.3367
     - 1.3356
   * - fold node FN (V)
     - 1.4012
     - 1.4011
     - 1.3537
     - 1.3533
   * - IFP (V)
     - 0.84772
     - 0.84752
     - 0.84473
     - 0.84470
   * - IFN (V)
     - 0.94288
     - 0.94302
     - 0.94538
     - 0.94562

The fold currents flow into the loads, so they follow the IF voltages, which
agree within 0.25 mV (0.03 %). The common-mode loop holds the fold currents,
and the wiring resistance shows instead as a shift of the CMFB gate by 2 mV
at -40 °C and 9 mV at 85 °C. With the LO at rest the four switches conduct
together, which leaves the 95 mV between IFP and IFN of both runs.
