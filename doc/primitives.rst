Primitives
==========

The primitives are built from rows of ``sg13_lv_nmos`` or ``sg13_lv_pmos``
fingers. A row is drawn with klayout.db by ``duclay.mos``, and laygo2 places the
rows on a grid and routes between them. Every dimension comes from the rule
table of the PDK's KLayout deck, read by rule name when the cell is built, so a
change of rule values in the kit moves the layout with it.

Device rows
-----------

A row takes a finger pattern with one letter per finger, for example
``ddAABBBBAAdd``. ``A`` and ``B`` name devices with their gate, source and drain
nets, and ``d`` is a dummy. Neighbouring fingers share their diffusion, so two
neighbours of different devices must have a net in common. In the input pair
that net is the shared source. Walking the pattern from left to right, the row
orients each finger so that the shared diffusion is on the common net, and it
stops with an error when two neighbours have none. Dummy gates sit on the off
rail, and dummy diffusions take the net of the nearest device diffusion, so a
dummy never connects two nets at a row end.

A ``|`` in the pattern is a slot without a gate where the diffusion breaks. The
two diffusions of a break lie one finger pitch apart, which leaves exactly the
kit's diffusion space (``Act_b``, 0.21 um at a 0.13 um gate) between them. A
piece of diffusion that holds only dummies is tied to the off rail through its
own Metal2 track. A row given the nets that its dummies may share (a rail, or
TAIL) puts a break between the devices and the dummies at each end where the
devices end on another net, so no dummy adds junction capacitance to a net of
the capacitance budget (architecture, Capacitance budget). The cross-coupled
nmos pair and a single-finger precharge device are drawn so (``d|AA|d``,
``dA|d``).

Logic rows may ask for fingers narrower than a contacted finger, down to the
kit's smallest diffusion width (``Act_a``, 0.15 um). Such a finger sits on
dogbone diffusion: a 0.30 um pad around each contact, centred on the channel,
held ``Gat_d`` (0.07 um) from the gate, which makes the finger pitch
0.13 + 2 x 0.14 + 0.16 = 0.57 um. Matched rows (pairs, mirrors, cross-coupled
pairs and the tail) keep straight diffusion and refuse such a width.

Each diffusion gets a column of contacts and a Metal1 strap. Each net of the row
gets one horizontal Metal2 track, the source and drain nets over the active area
and the gate nets above the gate contacts. A strap or gate stub drops a Via1 on
its own net's track only, and a strap reaches only as far as its own track (or
as far as the Metal1 area rule asks), so straps of different nets run side by
side over the diffusion and not along the whole stack of tracks. A row may
give the order of its tracks, with free tracks between nets that should not
run side by side: the input pair orders its drain and source tracks DA, free,
S, free, DB, which together with the shorter straps took 3.1 fF off each drain
in the core (StrongARM block document, section Budget nets of the cells).
Tracks sit half a Metal2 pitch off the row origin,
so a row placed on the placement grid, turned or not, has its tracks on the
routing grid.

.. list-table:: Row geometry for a 0.13 um gate
   :header-rows: 1

   * - Quantity
     - Value
     - From the rules
   * - finger pitch
     - 0.51 um
     - ``Gat_a`` + 2 ``Cnt_f`` + ``Cnt_a``
   * - smallest contacted finger width
     - 0.30 um
     - ``Cnt_a`` + 2 ``Cnt_c``
   * - Metal2 track pitch
     - 0.41 um
     - ``Mn_a``, ``Mn_b``
   * - strap and stub width
     - 0.21 um
     - ``V1_a`` + 2 ``V1_c``
   * - poly end cap below the active area
     - 0.18 um
     - ``Gat_c``

A row is never shortened by dropping dummies. A pattern with fewer dummies at an
end than the row asks for, or more fingers than the space it is given, is
refused with an error that names the pattern.

Grids
-----

The placement grid is the 0.51 um poly pitch in x and the 0.41 um Metal2 pitch
in y, and a row is a whole number of each. The routing grids pair Metal1 and
Metal3 (vertical) with Metal2 and Metal4 (horizontal) at their minimum pitch.
A cell can put the origin of its routing grids on its symmetry axis, so that
tracks come in mirrored pairs about it and a Metal4 track runs on the axis line.

Common-centroid pair
--------------------

The input pair has two nmos rows of two-finger units, each unit with its drain
in the middle and sources at both ends (S D S). The top row places the units
ABBA, which is ``ddAABBBBAAdd`` in fingers (or more such groups for more
fingers), and the bottom row is the same drawn row turned by 180 degrees about
the cell centre with the A and B nets swapped, which reads ``ddBBAAAABBdd``.
Both devices therefore have one centroid, at the cell centre, and each has two
fingers next to a dummy. Every row ends on the shared source, so the end dummies
share S (TAIL in the core) and none of them loads a drain (design review
finding 19). Because the bottom row is a turned copy, every wire of A has an
equal wire of B at the point mirrored through the centre. A pattern that is not
the same read both ways would lose the common centroid under that turn, so the
number of fingers per device must be a multiple of 8.

Three Metal3 connectors over each row end tie the rows together, GA, DA and S on
the left and their mirror images GB, DB and S on the right. A Metal4 strap on
the horizontal axis joins the two source connectors, and the source port sits
at its centre so the tail current splits evenly. The dummy gate tracks run out
on Metal2 to a substrate ring, whose sides lie on routing tracks.

.. list-table:: Ports of the pair
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - GA, GB
     - Metal3
     - gates of A and B
   * - DA, DB
     - Metal3
     - drains of A and B
   * - S
     - Metal4
     - shared source
   * - VSS
     - Metal1
     - substrate ring and dummy gates

The catalogue builds two sizes, ``ccpair_w0p5f8`` (8 fingers of 0.5 um by
0.13 um per device, the 4 um of the former ``ccpair_w1f4``) and ``ccpair_w2f8``
(8 fingers of 2 um by 0.3 um), which the offset bench measures. Four more sizes at the edges of the generator go through DRC,
LVS and extraction in the same configuration: the narrowest contacted finger
(0.3 um), a width and a length off the 10 nm grid (0.995 um by 0.135 um, where
the gate centre falls between grid points), a 1 um gate and 16 fingers of
5 um. Each cell report lists both centroids and the number of fingers next to a
dummy.

Current mirror
--------------

The mirror is one nmos row inside a substrate ring. Reference fingers (``R``)
have their drain and gate on IREF, output fingers (``O``) have their drain on
IOUT and their gate on IREF, and every source is on VSS. The ratio is set by the
finger counts, and every finger has the same width and length. Because a
reference finger next to an output finger can share only its source, the fingers
go in groups of two around a shared drain, so both counts must be even. Two
dummies at each end have their gates on VSS.

The groups are placed as a palindrome about the row centre, which gives both
devices their centroid at the centre. This works whenever at most one of the two
group counts is odd, and the odd one then takes the middle. We fill each half
from the centre outward with the two devices spread as evenly as their counts
allow, the reference first on a tie. When both group counts are odd, one group
of each sits at the centre with the reference on the left, and the centroids
end up ``p (1/nR + 1/nO)`` apart, where ``p`` is the finger pitch and ``nR`` and
``nO`` are the group counts. The intent file calls the pair
``common_centroid`` when the centroids are less than one 5 nm grid step apart
and ``interdigitated`` otherwise, and the cell report gives both centroids.

.. list-table:: Patterns by finger count
   :header-rows: 1

   * - Reference
     - Output
     - Pattern
     - Kind
   * - 4
     - 4
     - ``ddOORRRROOdd``
     - common_centroid
   * - 2
     - 4
     - ``ddOORROOdd``
     - common_centroid
   * - 4
     - 8
     - ``ddOORROOOORROOdd``
     - common_centroid
   * - 2
     - 2
     - ``ddRROOdd``
     - interdigitated, 2 pitches apart

The row has separate Metal2 tracks for the IREF drains and the IREF gates, and a
Metal3 connector at the left row end joins them. Both VSS tracks, the sources
and the dummy gates, run out on Metal2 to the ring at both ends.

.. list-table:: Ports of the mirror
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - IREF
     - Metal3
     - reference current in, drains and gates of the reference, gates of the output
   * - IOUT
     - Metal2
     - drains of the output
   * - VSS
     - Metal1
     - sources, substrate ring and dummy gates

The catalogue builds ``cmirror_1to1`` (4 reference and 4 output fingers) and
``cmirror_1to2`` (2 and 4), both with fingers of 1 um by 0.5 um. At 0.5 um the
finger pitch is 0.88 um.

Cross-coupled pair
------------------

The cross-coupled pair is two half rows that meet on the cell axis. The left
half holds device A between single dummies and the right half is the same cell
mirrored about the axis, holding B. The pmos pair's sources are VDD in the
core, so its dummies share them (``dAAd`` for two fingers, ``dA|d`` for one).
The nmos pair's sources are INTP and INTQ, so each of its dummies sits across a
diffusion break on its own diffusion tied to VSS (``d|AA|d``), and both halves
stay mirror images with the same dummy neighbours. A's gate goes
to B's drain (DB) and B's gate to A's drain (DA), and each device keeps its own
source (SA, SB), so the same primitive serves M3/M4, whose sources are INTP and
INTQ, and M5/M6, whose sources are both on VDD.

The two cross wires run on Metal3 columns one and two pitches out from the
axis, on both sides. A column reaches from the drain track to the gate track of
its half row. DA leaves its drain on the outer left column, crosses on Metal4
half a pitch above the drain track and drops onto B's gate from the inner right
column. DB does the mirror image, except that it crosses half a pitch below the
gate track. Two wires that both cross the axis cannot be exact mirror images,
because each would then meet its twin on the axis. We therefore keep the
Metal3 columns and the Via2s mirrored and give the two Metal4 crossings the
same span at different heights. Each wire then has the same length on every
layer and the same number of vias of each kind as its twin. Column zero stays
free, because a Via2 pad there would come within 120 nm of its mirror image on
the other half row's track.

.. list-table:: Catalogued cross-coupled pairs
   :header-rows: 1

   * - Cell
     - Device
     - Fingers
     - Use
   * - ``xcpair_n``
     - nmos, 0.75 um by 0.13 um
     - 2
     - M3/M4 of the StrongARM sizing
   * - ``xcpair_p``
     - pmos, 0.75 um by 0.13 um
     - 2
     - M5/M6 of the StrongARM sizing
   * - ``xcpair_n_w2f4``
     - nmos, 2 um by 0.13 um
     - 4
     - a wider pair, for DRC and LVS
   * - ``xcpair_p_w0p5l0p3f1``
     - pmos, 0.5 um by 0.3 um
     - 1
     - one finger and a longer gate, for DRC and LVS

The ports are ``DA DB SA SB`` and the body rail, VSS for nmos in a substrate
ring and VDD for pmos in an n-well ring. The intent file gives the pair the kind
``mirror`` with the finger positions of both devices and lists DA/DB and
SA/SB as twin nets. ``duclay.check`` extracts the labelled nets of the built
GDS with klayout.db and compares each twin's wire length on every metal (area
over the routing width) and its via count on every via layer. Lengths may differ
by the 5 nm layout grid and no more. The cell report prints these figures.
``tests/test_xcpair.py`` holds the finger positions to a hand calculation and
lengthens one Metal4 crossing by 5 nm, which must pass, and by 10 nm, which must
fail.

Trim array
----------

A trim array holds the nmos MOS capacitors of one integrating node. Each unit
has its gate on the node and both diffusions on its plate line, so a unit adds
its channel to the node when its plate is low and only its overlap when the
plate is high. Units of different plates cannot share a diffusion, so the
units sit in islands, one per group of neighbouring units on one plate.

The catalogue's arrays are folded into five short rows inside one substrate
ring. The middle row holds bit 0 on the array centre, TRIMH left and TRIMQ
right of it, and one unit of bit 1 at each end. Bits 2 to 4 fill the two rows
above in pairs mirrored about the centre column, with bit 2 on the column, and
the two rows below repeat them in mirror order, so every bit has its centroid
on the array centre in both directions (``trimarray_p``, top row first, ``d`` a
dummy and ``|`` a diffusion break)::

    d | 4 4 | 3 | 2 | 3 | 4 4 | d
    d | 3 | 4 4 | 2 | 4 4 | 3 | d
    d | 1 | H | 0 | Q | 1 | d
    d | 3 | 4 4 | 2 | 4 4 | 3 | d
    d | 4 4 | 3 | 2 | 3 | 4 4 | d

The middle row is shorter, so its breaks are widened to the other rows'
length. Every row ends on a dummy unit at each end, with gate and plates on
VSS. The unit gates of a row join a poly strap 0.07 um from the diffusion, two
facing rows share one strap, and each strap has one contact under a Metal2
spine on the node side. A Metal1 strap would need a poly pad and a contact on
every gate, and that field poly costs the node more than the strap saves. The
plate lines leave on the other side. ``trimarray_q`` is the mirror image, with
the node on the left and the held-off twins of TRIMH and TRIMQ on one VDD
column.

The units are 0.15 um wide (from ``duclay.sizing``), narrower than the 0.3 um
that a contact needs, so each diffusion is widened to a 0.3 um pad around its
contact and the gate keeps ``Cnt_c`` + ``Gat_d`` (0.14 um) from the contact.

.. list-table:: Catalogued trim arrays (``signoff run signoff/primitives.toml`` and ``make twin-caps``, 2026-12-21)
   :header-rows: 1

   * - Cell
     - Node, plates
     - Size
     - Node wiring
   * - ``trimarray_p``
     - INTP; PLP0 to PLP4, PLPH (TRIMH unit), PLPQ (TRIMQ element)
     - 14.01 um by 12.30 um
     - 5.25 fF
   * - ``trimarray_q``
     - INTQ; PLQ0 to PLQ4, and VDD for the held-off twins of TRIMH and TRIMQ
     - 13.62 um by 12.30 um
     - 5.25 fF
   * - ``trimarray_p_w0p3l0p3``
     - as ``trimarray_p``, with 0.3 by 0.3 um units and a 0.3 by 0.19 um TRIMQ
       element
     - 12.84 um by 13.05 um
     - 4.95 fF

Of the 5.25 fF on INTP, 4.14 fF goes to VSS and 1.11 fF to the plate lines,
most of it the edges of the poly straps and the gate end caps. The node's
share of the capacitance budget is 4 fF, so the array alone is over it. Three
and seven rows came to 6.40 and 6.47 fF.

The intent file gives each bit as a ``common_centroid`` group with the array
centre in x and y, and ``duclay.check`` holds the centroid of its units to that
centre within the 5 nm grid in both directions. Two planted cases go with the
folded array in ``tests/test_folded.py``: ``tests/faults/swap_trim_plates.py``
swaps the plates of one bit-2 unit and one bit-3 unit, which LVS cannot see
because the unit counts stay the same, and ``tests/faults/delete_row_dummy.py``
cuts the gate of a row dummy. The own layout check catches both.

The block still uses the earlier single row (``duclay.primitives.trim.TrimArray``)
until the compact floorplan places the folded arrays beside the core. There
the islands run from the row ends inwards: two dummies, half of bit 4, half of
bit 3, half of bit 2, one unit of bit 1, the TRIMH unit, bit 0 in the middle,
the TRIMQ element, and the same bits again in mirror order. The gates are
contacted below the row and reach the node track on Metal2, and the plate straps
rise to one Metal2 track per plate line above it. Its node carries 9.8 fF of
wiring (``signoff extract`` of the row alone, 2026-12-21), and each row is
41.31 um long.

Gate strips
-----------

The trim drivers and the SR latch are static gates, drawn as strips. Each gate
has an nmos row and a pmos row of the same width, with the nmos row above a
substrate tap strip and the pmos row under an n-well tap strip in one well.
The rows have no dummies. A device narrower than 0.3 um (the chosen sizing's
0.15 um nmos of the isolating inverters and the holding pair) is one finger on
dogbone diffusion. A device wider than 1 um is split into the fewest
fingers of at most 1 um that fall on the 5 nm grid (6.4 um becomes eight
fingers of 0.8 um, because seven would be 0.914 um). Every net that a gate
shares with its other row, with another gate or with a port gets a Metal3
column inside the gate, and nets between gates run on one Metal4 line each.
Sources reach Metal2 rails that lie over the tap strips.

.. list-table:: Catalogued gate strips
   :header-rows: 1

   * - Cell
     - Gates, left to right
     - Ports
   * - ``srlatch``
     - inverter SET to SETB, QB stage (pull-down from SET, pull-up from
       RESETB), holding inverter Q to QB, inverter OUTN to SET, then the
       mirror image: inverter OUTP to RESET, holding inverter QB to Q, Q stage
       (pull-down from RESET, pull-up from SETB), inverter RESET to RESETB
     - OUTP OUTN Q QB VDD VSS
   * - ``trimdrivers``
     - inverters for TRIMQ and TRIMH, then the PLP drivers from bit 4 down
       to bit 0 and the PLQ drivers from bit 0 up to bit 4, scaled by 2^i; a
       plate line that follows its TRIM input takes a buffer
     - TRIM4 to TRIM0, TRIMH, TRIMQ, PLP0 to PLP4, PLQ0 to PLQ4, PLPH, PLPQ,
       VDD VSS

Their schematics come from the same template macros as the block's
(``duclay/templates/logic.j2``), so LVS holds the layout to the block's own
devices. The block places both strips as they are catalogued, so the PLP
drivers lie under the INTP array and the PLQ drivers under the INTQ array.

The latch strip is drawn dense. Each Metal2 track of its rows is cut back to
its outermost via, a Via1 of its own fingers or the Via2 of a column, where the
drivers' tracks run the whole row. The isolating inverters meet on the axis,
so every Metal4 line that crosses it passes OUTN and OUTP alike, and SET and
RESET stay within their halves. The Metal4 lines are placed by a fixed plan
with a free track between any two of them. Q and QB lie in the band between
the nmos gate tracks and the pmos drain tracks, which every column of theirs
reaches into, so the two nets have the same length on every layer although
their lines are at different heights. SET and RESET share one line two tracks
under the band, and SETB and RESETB lie over the pmos gate tracks. On the
extraction of the block (``signoff extract signoff/strongarm.toml``,
2026-12-22, capacitors summed by net) SET carries 4.7 fF, SETB 4.2 fF and Q
5.6 fF of wiring, and RESET, RESETB and QB 4.6, 4.6 and 5.9 fF. QB's line
lies nearer the SET line than Q's lies to RESET, which accounts for most of
the difference between the twins.

Own layout check
----------------

Every generator writes an intent file next to its GDS (``build/intent``). It
lists each pair with its kind, the nets of both devices and every finger with
its gate centre, each dummy with its off rail, each guard ring with its outer
and inner outline, and the twin nets. ``duclay.check`` holds the built GDS to that
file alone, so it can run before sign-off and in a copy of the project.
It extracts the labelled nets with klayout.db and applies four rules:

.. list-table::
   :header-rows: 1

   * - Rule
     - Passes when
   * - dummies
     - a gate lies within the 5 nm grid of every declared dummy, and its poly
       is on the declared off rail
   * - rings
     - the band between a ring's outer and inner outline (a box, or a
       polygon for a loop such as the block's T-shaped substrate ring) is
       covered by diffusion and by Metal1 without a gap
   * - pairs
     - every finger is where the intent puts it, with its gate and both
       diffusions on the nets of its device. The centroids of a
       common-centroid pair coincide within the grid, and for a mirrored
       pair the fingers and dummies right of the axis are the mirror images
       of those left of it.
   * - twins
     - twin nets have the same wire length on each metal within the grid and
       the same number of vias on each via layer

A labelled net is that net only, and so is a net that the intent file names by
a probe point on a metal. A net with neither (TAIL in the core) is bound to the
first unlabelled net the fingers find for it, and one unlabelled net can stand
for one declared net only. A piece of diffusion or poly without a contact
floats, so it never matches a declared net. A dummy gate cut from its rail, or a
finger whose outer diffusion has lost its contacts, then fails although its
strap still sits on the right net. ``make check`` runs the rules on every built
cell and exits non-zero on any failure, and ``make test`` runs it before
sign-off.

Its tests (``tests/test_check.py``) move a dummy gate by 5 nm (passes) and 10 nm
(fails), move every A finger of a pair 5 nm one way and every B finger 5 nm the
other, in both senses, which must fail the centroid rule, and open a ring by
one 5 nm grid step. The planted cases damage a copy of a built cell with the
scripts in ``tests/faults``:

.. list-table::
   :header-rows: 1

   * - Case
     - Damage
     - Run on
   * - dummy deleted
     - the gate poly of the first dummy removed
     - the block in sign-off, the core in the tests
   * - ring opened
     - a slot cut through the left side of the first ring
     - the block in sign-off, the core in the tests
   * - fingers swapped
     - gate and drain connections of two neighbouring input-pair fingers
       exchanged
     - the block in sign-off, the core in the tests
   * - dummy gate floating
     - the contacts on the gate poly of one dummy removed
     - dummy 20 of the block (on VDD) in sign-off, the first dummy of every
       catalogued cell with dummies in the tests
   * - diffusion floating
     - the contacts of the outer diffusion of the leftmost finger in the top
       row of the first pair removed
     - the block in sign-off, every catalogued cell with pair fingers in the
       tests

Sign-off (``signoff/strongarm.toml``) must see ``make check`` fail on each.

After sign-off, ``make twin-caps`` reads the extracted netlists of
``signoff/primitives.toml`` and prints the total capacitance of every twin net,
its coupling to other nets included. It fails when an extraction is missing.

Tap rows and guard rings
------------------------

A tap row is a continuous strip of diffusion with contacts on the 0.39 um
Metal1 pitch and Metal1 over its length, in pSD for a substrate tap and in an
n-well for a well tap. Its height is an odd number of row pitches, which puts
the strip on a Metal2 track and keeps the implant or well 0.31 um (``NW_d``)
inside the row edge. The substrate ring is a closed loop of pSD diffusion with
contacts all round and Metal1 over it. It keeps out of the box that the pSD
rules (``pSD_j``, ``pSD_d``) and the active, poly and Metal1 spacings set
around the devices inside.

The n-well ring is the same loop of n+ diffusion without pSD, in an n-well that
covers the whole ring and its inside, so the pmos devices inside sit in the
ring's own well. It also keeps its tap out of the pmos devices' pSD by ``pSD_d``.

Sign-off checks LVS only on cells that hold a device, so the tap rows and the
rings are signed off with the device they tie. ``taprow_p`` is a substrate tap
row under an nmos row, ``taprow_n`` an n-well tap row under a pmos row in one
well, ``subring`` a substrate ring around an nmos row and ``nwring`` an n-well
ring around a pmos row. In each, the devices' body reaches the port only
through the tap, so LVS sees the tie.

Sign-off
--------

``signoff/primitives.toml`` runs DRC, LVS and extraction on every catalogued
cell, the StrongARM core included, and holds each common-centroid pair to the
project's own row: the systematic input offset of the
extracted pair, with wire resistance, at most 0.2 mV at every corner. The bench
(``benches/pair_offset.sp``) biases each pair with a 100 uA or 200 uA tail
current into equal 4 kOhm or 2 kOhm loads and sweeps the differential input
over +/-2 mV to find where the drains balance. A DC sweep sees only the
resistance of the extraction, so the row catches an asymmetric source or drain
strap but not a capacitance difference. Mismatch is not simulated here.

.. list-table:: Systematic offset of the extracted pairs (run of ``signoff run signoff/primitives.toml``, 2026-12-20)
   :header-rows: 1

   * - Cell
     - Least
     - Greatest
     - Worst corner
   * - ``ccpair_w0p5f8``
     - 14 nV
     - 22 nV
     - ss_hot
   * - ``ccpair_w2f8``
     - 27 nV
     - 44 nV
     - ss_hot

The offsets are four orders below the limit, which is what a point-symmetric
layout should give. The bench's sense and scale are checked in
``tests/test_offset_bench.py``, where 0.5 mV placed in series with one gate of the
schematic must read back as a trip point of +0.5 mV (or -0.5 mV on the other
gate), and 5 mV, beyond the sweep, must leave the figure unprinted.

Each mirror is held to a current ratio error, ``100 |Iout / (ratio Iref) - 1|``,
of at most 0.5 % at every corner. The bench (``benches/mirror_ratio.sp``) feeds
40 uA into the IREF of ``cmirror_1to1`` and 20 uA into that of ``cmirror_1to2``,
so every finger carries 10 uA. A VCVS holds IOUT at exactly the IREF voltage and
the output current is read through a 0 V source in series, so only the layout can
move the ratio. The schematic reads below 0.0001 %.

.. list-table:: Current ratio error of the extracted mirrors (last run of ``signoff run signoff/primitives.toml``)
   :header-rows: 1

   * - Cell
     - Least
     - Greatest
     - Worst corner
   * - ``cmirror_1to1``
     - 0.137 %
     - 0.206 %
     - ff_cold
   * - ``cmirror_1to2``
     - 0.121 %
     - 0.183 %
     - ff_cold

Almost all of this error is source resistance. The output fingers at the row
ends share their source diffusion with a dummy, so that contact column carries
one finger's current and sits next to the ring straps, while every reference
source carries two fingers' current further in. The output therefore sees a
slightly larger gate-source voltage and runs high. With the VSS wire resistance
of the extraction set to zero the error falls below 0.02 % at tt. The error
grows about as the square root of the current per finger. At tt,
``cmirror_1to1`` reads 0.38 % at 40 uA per finger and 0.58 % at 100 uA, so a
mirror biased far above the bench's 10 uA per finger needs a lower source
resistance before it meets the row. ``tests/test_mirror_bench.py`` checks the bench's
scale. A current of 220 nA of either sign planted on the 40 uA output must read
back as 0.55 %, 208 nA must read 0.52 %, just past the limit, and an output with
its drain cut off must read 100 %.
