Residue stage layout
====================

The ring amplifier ``resamp`` is drawn in Magic by ``layout/resamp.tcl``, a
script that paints every device and wire of the one cell from four tables at
its top: the transistors, the R_B resistors, the MIM units and the bank of
damping resistors. Everything else
(CDACs, comparators, switches and logic) stays a schematic.

.. image:: resamp_layout.png
   :width: 600

Floorplan
---------

The cell is mirrored about one vertical axis. Side P of the amplifier lies left
of the axis and side N right of it, and every right-hand device is drawn as the
mirror image of its partner. From the bottom up the cell contains:

- the NMOS row, with R_B and its dummies, inside one ring of substrate taps
  whose lower side is the VSS rail;
- a channel of horizontal metal 2 tracks for the nets of the NMOS row;
- a channel of tracks for the nets of the PMOS row;
- the PMOS row, in one n-well for each run of devices with the same body (VDD,
  TP or TP2), each well inside its own ring of n-taps;
- the MIM array, with a bank of damping resistors on each side of it.

Each source, drain and gate reaches its net's track through its own vertical
metal 1 stub. Nets that run in both channels are joined by vertical metal 3
bridges, and the MIM array and the resistor banks reach their tracks through
metal 3 straps that pass over the PMOS row.

Each bank holds ten horizontal res_high_po bars, one above the other at a
pitch of 1.4 um. From the bottom they are a dummy, the four segments of the
A chain, the four segments of the B chain and another dummy. A chain runs
from AP (or AN) to the midpoint WA (WB for B) that it shares with the other
half, and its segments are joined end to end in metal 1. The ends of the
chains (AP, BP, WA and WB) reach the PMOS channel through metal 3 columns
near the inner ends of the bars, so WA and WB each take one track across the
axis. Every segment is 31.25 um long, so each resistor is 250 um.

The channels are mirror-symmetric where an offset could arise. The sensitive
pairs (G1, O1, TOP, A and B) lie nearest their rows, each between two shield
tracks of the channel's supply (VSS below, VDD above). A pair whose halves do
not meet shares one track, P left and N right, and a pair that crosses the axis
(G1 and O1, which the A B B A groups and the limiters spread over both halves)
takes two. Their bridges sit at mirrored columns, and the single bridges of
clocked nets are kept at the far ends of their tracks. A clocked net therefore
couples the same charge into both halves of every sensitive pair. Without
this, the first layout coupled 1.8 fF more of AZB and 2.2 fF more of EN into
G1P than into G1N, which left 13.6 mV of differential offset on TOP. Other
nets are packed onto shared tracks, and the tracks with the most stubs lie
nearest their row.

Matching
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Arrangement
   * - first-stage NMOS and PMOS pairs
     - each device is split into two parallel halves, placed A B B A about
       the axis with a dummy of the same size at each end
   * - tails and stage switches (M1SA, M1SZ, M1C, M2F)
     - split into two halves, one on each side of the axis
   * - every other P and N pair
     - the same distance from the axis, mirrored
   * - R_B
     - two resistors mirrored about the axis, each with a dummy outside it
   * - damping resistors (RWA, RWB)
     - each half of a chain in its own bank, mirrored about the axis, with a
       dummy bar at each end of the bank
   * - C_AZ, Cf and the CMFB units
     - one array, mirrored about the axis, with dummy units up each side,
       along the top and along the bottom between the straps

Dummy transistors and resistors have every terminal on their own supply or
body net, and dummy MIM units have both plates on VSS, so LVS drops them. The
dummy transistors and resistors are instances of the schematic all the same
(DN1, DN2, DP1, DP2, RDP and RDN), so that the schematic holds every drawn
device. The dummy bars of the damping banks (RWDAP, RWDAN, RWDBP and RWDBN)
have both ends on the midpoint of the chain beside them, so LVS drops them as
well, and it merges each chain's segments in series. The
VOUT straps cross over to the output devices in metal 4, which keeps them away
from the TOP straps, because any coupling between TOP and VOUT adds to Cf.

Every net is labelled on its main metal 2 track, so inner nets keep their
schematic names in the extraction (``v(xres.g1p)`` probes G1P). The ports
among them are numbered in the schematic's order.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
   * - TOPP TOPN VOUTP VOUTN AMP AZ PD VCM VDD VSS
     - metal 2 tracks (VSS also on the metal 1 rail)

Building and checking
---------------------

``make layout`` writes ``build/layout/resamp.gds`` and
``build/layout/resamp.spice``. The latter is the schematic netlist without its
estimated wire loads, because the extracted layout carries the real ones, and
it is the netlist that LVS compares the layout with. The layout script also
lists every device of its tables in ``build/layout/resamp.devices``, and
``make layout`` then runs ``layout/check_devices.py``, which compares each
listed device with the schematic's instance of the same name and fails on a
device drawn but not in the schematic, one in the schematic but not drawn, or
one of another model, W, L or finger count. This is a build check and not an
LVS. It is needed because LVS merges parallel devices and compares their total
width, so it passes two halves drawn as 3.5 and 2.5 um where the schematic
has 3 and 3 um. Two planted faults in ``signoff/resamp.toml`` cover both checks: a
narrower half (``narrow_input_half``) must fail LVS, and unequal halves of the
right total (``uneven_input_halves``) must fail ``make layout``. ``make layout-png``
redraws ``doc/resamp_layout.png`` with the klayout Python module.

The drawn stage is signed off by ``signoff run signoff/resamp.toml``: DRC with
the kit's KLayout deck and Magic's full rules, LVS with Netgen, and
residue_step on the extracted netlist with the other blocks of the bench as
schematics. The converter benches in ``signoff/jurvo.toml`` still simulate
the schematic; a ``[[cell]]`` entry for ``resamp`` with this layout, the
schematic above and ``parasitics = "c"`` makes them simulate the extraction.

When the schematic changes, you edit the device table. Each row gives the
device's name, model, W, L and fingers as in the schematic, its row, its slot
and its drain, gate, source and body nets. Slots count outward from the axis,
negative on side P, so a device and its mirror have slots of opposite sign.
Two rows may share a slot, and they are then placed outward in table order. A
device that is to be drawn as two halves is two instances in the schematic as
well (M1PPa and M1PPb, for example), because the kit bins its models by the
width of one finger and the schematic must simulate what is drawn. W is the
device's total width, split over its fingers. A finger must be at least 0.42 um wide
for the low-threshold NMOS and a ``pfet_01v8_lvt`` at least 0.35 um long, or
ngspice finds no model for the extracted device.

The damping resistors' segment length is ``bank_length`` in the layout script
and ``DAMPING_LENGTH`` in ``xschem/draw_schematics.py``. You change both
together, and ``make layout`` refuses a layout whose segments differ from the
schematic's.

Parasitics
----------

The extraction (capacitance only, ``signoff extract signoff/resamp.toml``)
puts far more wiring on the internal nodes than the schematic's estimated
loads. The totals below count every extracted capacitor on the net, coupling
included, for the P half (the N half is within 2 fF). AP, BP, CMX, WA and WB
are of commit e474e5a, where the damping banks added about 8 fF to AP, 6 fF
to BP and 5 fF to CMX.

.. list-table::
   :header-rows: 1

   * - Node
     - Schematic estimate (fF)
     - Extracted (fF)
   * - G1P
     - 2
     - 40
   * - O1P
     - 2
     - 40
   * - AP
     - 2
     - 23
   * - BP
     - 2
     - 28
   * - TOPP
     - 4
     - 20
   * - VOUTP
     - 6
     - 32
   * - CMX
     - 1
     - 50
   * - TP
     - 1
     - 71
   * - TN
     - 1
     - 30
   * - TP3P, TN3P
     - 1
     - 18, 14
   * - WA, WB
     - none
     - 27, 28


Magic counts the metal 4 over a MIM unit as coupling to the unit's bottom
plate, although the top plate lies between the two. A unit contacted over its
whole area gains about 1.4 fF per 15 um2 that way, which on Cf alone is 4 %.
The signal units are therefore contacted along one edge through a strip 0.5 um
wide (C_AZ along its outer side, Cf along its top, the CMFB units along the
axis), which leaves about 0.55 fF on each Cf unit. The dummies keep full
contacts, because their plates are both on VSS.

The remaining coupling from TOPP to VOUTP is 2.5 fF, from the Cf units, their
risers, the edge of the C_AZ plate and the TOP strap. It adds 3.7 % to Cf. In
residue_step at tt and 27 C the extracted stage turns the 50 mV residue into
763 mV, against 799 mV on the schematic (4.6 % low). A cdac1 drawn with the
same unit carries the same share in its own units, which restores the ratio
only in part.
