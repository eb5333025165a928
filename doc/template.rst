Library template
================

Every SLATE cell sits on one row of 3.33 um, the height of the kit's sky130_fd_sc_hs
row, so the sky130hs technology LEF, its ``unit`` site (0.48 um by 3.33 um) and its
met1 tracks serve the block flow as they are. ``lef/site.lef`` repeats that site for
the library's own LEF. The numbers below live in ``tech/slate.toml``, which the
generator reads, and nowhere else. All lengths are in um and lie on the 0.005 um grid.

The figure to keep in mind is a column of gates at the site centres, with the diffusion
contacts between them on the site edges, NMOS along the bottom rail, PMOS along the top
rail, and a band between them that holds the gate pads in two rows.

Row and tracks
--------------

.. list-table::
   :header-rows: 1

   * - item
     - value
     - reason
   * - row height
     - 3.33
     - nine met1 pitches of 0.37, so tracks line up in flipped rows
   * - site
     - ``unit``, 0.48 by 3.33
     - one gate column per site
   * - met1 tracks
     - y = 0.185 + 0.37 k, k = 0 to 8
     - the sky130hs tracks. k = 0 and 8 lie under the rails, so tracks 1 to 7 carry
       pins and in-cell met1
   * - gates
     - poly 0.15 wide at x = 0.24 + 0.48 j
     - site centres
   * - diffusion contacts
     - licon 0.17 at x = 0.48 j
     - site edges; 0.08 from the gate, where licon.11 asks 0.055

Rails
-----

VGND and VPWR are met1 0.48 wide, centred on the row edges, over an li1 rail 0.17
wide with an mcon at every site centre. The li1 rail is kept narrow on purpose: the
lowest drain licon of an NMOS sits at y = 0.34, and its li1 (0.08 below the licon) then
keeps 0.175 um from the rail. A rail as wide as the met1 would push the first drain
contact up and leave the widest NMOS on one contact.

Pins
----

Signal pins are li1 and cross at least two met1 tracks, so the router can land an mcon
on either. Every gate has a vertical li1 bar over its pad from y = 1.21 (or the pad's
lower edge) to 1.75, across tracks 3 and 4. An input pin is that bar. An output pin
is the li1 of its net, which the router of the generator must stretch across a second
track where the contacts cross only one.

Every signal pin also keeps one via spot: a track crossing of its pad bar or contact
strip where a via1 landing (0.32 by 0.26, from via.1a, via.4a and via.5a) stays 0.14
from every other net's met1 and from the spots of the other pins. In-cell met1 on both
neighbouring tracks of every crossing would leave the block router no clean via onto
the pin (``doc/generator.rst``).

Cell edge
---------

Positions 0 and W-1 of a W-site cell never hold a gate, so the outermost diffusion
contact is 0.48 from the edge and the diffusion starts 0.335 inside it. Any diffusion
is therefore at least 0.14 inside the cell edge (``edge_inset``), and two abutted cells
keep difftap.3 (0.27) with margin in every flip. li1 and met1 of the router stay on the
half-site columns x = 0.24 to W - 0.24, so no wire ends on the cell side.

Gate pads
---------

A gate is contacted once, on a poly pad 0.27 wide and 0.33 tall (licon.8 and licon.8a
around a 0.17 licon), between the two diffusions, under npc. The pads sit in two rows
whose licons start at y = 1.14 and 1.52 (0.38 apart), and a gate at an even position
uses the lower row, an odd one the upper row. Two neighbouring pads are then 0.21 apart
across and 0.05 apart in height, which is 0.216 corner to corner and keeps the 0.215 um
poly margin. On a single row they would sit at 0.21, exactly poly.2. The pad li1 is 0.33
wide and as tall as the licon (li.5 asks 0.08 on two opposite sides), which keeps it
0.21 above the contact li1 of the neighbouring diffusion columns.

Finger limits
-------------

The widest finger follows from the rails, the pad band and the implant edge.

NMOS (0.65 um)
   The NMOS diffusion starts at y = 0.30, which puts the first licon at 0.34 with
   0.04 of enclosure (licon.5a), its li1 at 0.26 and the li1 gap to the rail at 0.175.
   The poly end then lies at 0.17, and 0.34 from the poly of the flipped row. The top
   of the diffusion must stay 0.19 below the lower pad licon (licon.14), so it ends at
   1.14 - 0.19 = 0.95, and the finger is at most 0.95 - 0.30 = 0.65.

PMOS (1.105 um)
   The PMOS diffusion ends at y = 3.03, mirrored from the NMOS. Its lower edge must be
   0.235 above the upper pad licon (licon.9 with psdm.5a), so at least 1.69 + 0.235 =
   1.925. The psdm edge at 1.80 is 0.11 above that licon (licon.9) and encloses the
   diffusion by 0.125. The finger is at most 3.03 - 1.925 = 1.105.

A wider device is folded into the fewest fingers under the limit. Every finger must stay
0.42 um or wider, the narrowest finger that the kit's models bin and that LVS takes as
the plain device, so a device that would fold narrower fails with its width in the
message (0.655 um of NMOS is such a device). Fingers of 0.59 um or more hold two
contacts (0.04 + 0.17 + 0.17 + 0.17 + 0.04), and the fewest fingers are also the widest,
so taking the fewest prefers two-contact fingers wherever a count gives them. A PMOS of
0.93 um or more takes three contacts.

Contacts
--------

Every diffusion column takes as many licons as its height holds at 0.34 pitch, NMOS
stacked up from the bottom and PMOS down from the top. Where two fingers of different
width share a column, the narrower one decides the count. A column whose net is a series
node of those two fingers alone gets no contact. At a diffusion end the diffusion runs
0.06 past the licon (licon.5c), and elsewhere it reaches 0.25 past the gate (poly.7).

``checks/contacts.py`` counts the licons of every drawn cell from its GDS and writes
``reports/contacts.txt``, which ``make check`` rebuilds and compares with the committed
copy. A node is a source or drain (diffusion less poly), a gate with its pad (one poly
shape) or a tap, and a licon counts where li1 covers it. The check works as follows:

.. list-table::
   :header-rows: 1

   * - node
     - outcome
   * - diffusion with two or more licons
     - passes
   * - diffusion with one licon, in a column that holds one
     - listed, with the finger height as the reason
   * - diffusion with one licon, in a column that holds two or more
     - fails, because the generator must double it
   * - diffusion with no licon, between two gates
     - a series node, counted and not listed
   * - diffusion with no licon at a diffusion end, or gate or tap with none
     - error
   * - gate with one licon
     - listed, because a pad holds one
   * - tap with one licon
     - listed
   * - licon outside li1, on no diffusion, poly or tap, or a lone diffusion licon with
       less than 0.04 of diffusion around it
     - error

The column height is the stretch of diffusion at the licon's x that encloses a licon by
0.04 on every side. Every single diffusion contact of the present cells is on a 0.42 um
finger, the width that the schematics give (every NMOS, and the PMOS of conb_1), so the
sizing study can weigh doubled contacts on 0.59 um fingers against their area.

N to P straps
-------------

li1 on a contact column between two contacted gates passes 0.07 from their pad bars, so
no li1 crosses the pad band there. A net on both diffusions is joined at a cell end (li1
on the outer half-column, 0.24 from the edge), in a strap column (an empty site with the
diffusion of the net on both sides, li1 at the site centre), at a diffusion break, or by
a vertical met1 strap between mcons on the two contact columns. Placement gives every
such net one of these.

Wells and implants
------------------

The nwell starts at y = 1.515 in every cell and runs 0.19 past the top edge and both
sides, so abutted cells and the flipped row above share one well. The bounds are 0.34
above the highest NMOS (difftap.9) and 0.18 below the lowest PMOS (difftap.8). nsdm
covers y = -0.19 to 1.80 and psdm 1.80 to 3.52, so the bands across both row edges
carry one implant each and a flipped row meets the same implant. npc is one strip from
y = 1.04 to 1.79 across the cell, which holds Magic's own npc (0.1 around each pad
licon) and keeps 0.09 from the diffusion licons (licon.4).

Margins
-------

Poly spacing is held at 0.215 um or more and li1 spacing at 0.175 um or more, one grid
step above poly.2 and li.3. The router writes the li1 rule into its model, the pad rows
keep the poly rule, and ``checks/margins.py`` checks both on every drawn cell.

Taps
----

Logic cells are tapless. ``tap_1`` is one site wide and ties the nwell to VPWR with an
N tap (y = 2.265 to 3.015) and the substrate to VGND with a P tap (0.315 to 1.065), each
0.19 wide with two licons enclosed by 0.12 at the ends (licon.7). Its implants keep nsdm
across the bottom edge and psdm across the top, like every other cell, so the tap abuts
anything in either flip. The flow places ``tap_1`` every 14 um in each row, inside the
kit's 15 um from any diffusion to a tap. The tap has only the ports VGND and VPWR,
because it joins VPB to VPWR and VNB to VGND itself. Its LEF leaves the nwell out of the
VPWR port, as ``scripts/lef.tcl`` does for every port that has metal, so a reader whose
technology has no well layer keeps the rail. The rails bench abuts tap_1 to inv_1 and
forces a current through each tie, so a tap that has lost its contacts fails
(``doc/benches.rst``).

``fill_1`` and ``fill_2`` close gaps of one and two sites between cells. They hold the
rails, the nwell and both implants of a logic cell and no devices, so a gap never leaves
a notch in the well (nwell.1 and nwell.2a) or an implant. Their ports are VGND, VNB, VPB
and VPWR, like the logic cells, and the taps tie the wells.

Cell widths
-----------

A cell's lower bound is the width that its rows alone allow: the fingers of its fuller
row after folding, two positions for each diffusion trail past the first (a break leaves
two empty positions), and the two empty end positions. A row needs one trail for each
pair of nets of odd degree in each connected part, and at least one. The generator
computes the bound from the schematic, starts its search there and prints it with its
result. Drawn widths come from ``make bench`` on the tree of commit 60ecdd7 (``doc/generator.rst``),
and the others are estimates until their cells are drawn. Where a cell is one site over
its bound, the generator test ``a_site_over_the_bound_goes_to_the_passing_nets`` solves
its placement at the bound with each placement rule lifted in turn. The causes of the
larger excesses come from the runs with the held-contact rule refused and allowed in
``doc/generator.rst``.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - bound
     - cause of the excess, or source
   * - inv_1
     - 3
     - 3
     -
   * - inv_2
     - 4
     - 4
     - two fingers a side, as drawn at commit 16eeedd
   * - buf_2
     - 5
     - 5
     - an inv_1 and two fingers a side, as drawn at commit 16eeedd
   * - conb_1
     - 4
     - 4
     -
   * - tap_1
     - 1
     -
     - drawn from the template with no placement
   * - fill_1, fill_2
     - 1, 2
     -
     - drawn with the width that ``[fill]`` of ``tech/slate.toml`` gives
   * - th12_1
     - 8
     - 8
     - XPB's 1.615 um takes two fingers (``doc/sizing.rst``)
   * - th22_1
     - 10
     - 10
     - held contacts allowed
   * - th23w2_1
     - 18
     - 15
     - Each of the three reset PMOS (2.01 um) takes two fingers. With held contacts
       refused, no placement holds 15 to 17 sites in either model, and the third
       side-by-side placement at 18 routes. With them allowed, the cell limit is spent
       routing at 19 sites
   * - th23_1
     - 17
     - 14
     - generator case (``tests/cases/th23_1.spice``). Held contacts, as for th23w2_1,
       with 14 to 16 sites free of placements under the rule. It has no folded device, so
       the placement of folded devices leaves it where it was
   * - th33_1
     - 12
     - 10
     - the library cell, on one finger at its drive-ratio sizing, and the generator case
       (``tests/cases/th33_1.spice``, uniform widths) both. At 10 sites as th22_frozen.
       At 11 sites the case has placements with held contacts allowed, but none of the
       four routes with a via spot for every port. Both settings draw the case at 12
       sites, so it keeps the rule
   * - th22_frozen
     - 11
     - 10
     - generator case (``tests/cases/th22_frozen.spice``), th22_1 at its widths of commit
       12cc67e. At 10 sites some half-column is passed by more nets than the tracks hold.
       Held contacts are allowed, and with the rule it takes 13 sites
   * - th23w2_form14_folded_centred
     - 16
     - 15
     - generator case, the folded centred sizing of the 14-device th23w2_1, and the
       study's centred th23w2_1. Held contacts allowed; at 15 sites no placement holds,
       and the first free placement at 16 routes. With the rule, placement at 20 sites is
       undecided at its limit
   * - th23w2_form14_folded_ratio
     - not drawn
     - 15
     - generator case, the folded drive-ratio sizing of the 14-device th23w2_1. With held
       contacts allowed the cell limit is spent at 16 sites, and with the rule placement
       at 18 sites is undecided at its limit (``signoff/pending``)
   * - th23w2_folded_ratio, th23w2_folded_centred
     - not drawn
     - 16, 15
     - generator cases, the folded sizings of the 16-device th23w2_1. Undecided
       placements at 17 to 19 sites and a spent cell limit (``signoff/pending``)
