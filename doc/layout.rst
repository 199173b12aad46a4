Cells of the hold amplifier on SKY130
=====================================

The generators in ``src/ensign_poles/layout/`` draw every cell from the kit data in ``src/ensign_poles/kits/sky130.toml``, and ``designs/cells/sky130/cells.toml`` lists the cells with their sizes. ``make layout`` writes one GDS a cell to ``build/gds/sky130/``, and ``make netlist`` writes the schematic of each cell to ``build/cells/sky130/`` from the template ``cell.spice.j2``. The committed copies in ``designs/cells/sky130/`` are held to the built ones by the rebuilt check of ``signoff``.

Cells of the sized device groups
--------------------------------

A cell of the list can take its sizes from a part of the sizing's ``sizes.toml`` in place of typed sizes:

.. code-block:: toml

   [[cell]]
   name = "m7"
   generator = "mos"
   part = "M7"
   sizes = "designs/holdamp/sky130/sizes.toml"

A MOS cell reads ``kind``, ``w``, ``l`` and ``fingers`` of its ``[device.NAME]``, a MiM cell ``w``, ``l`` and ``units`` of ``[cc]``, and a poly resistor cell ``w`` and ``l`` of ``[rc]``, which must hold one body. A cell that also types one of those sizes is refused, so that a new sizing moves the cell at the next ``make layout``.

.. list-table::
   :header-rows: 1

   * - Cells
     - Drawn
   * - ``m3`` to ``m11``, ``mb1`` to ``mb5``
     - every finger of the device in one row, a dummy gate at each end and a body tap row below. An odd finger count ends on a drain, and the dummy beside it is tied to that drain. On m4 that drain is v1, the first stage's output, and the dummy there makes the extracted cells miss phase margin at ff_hot with 5 pF and a 0.2 V input.
   * - ``mb6``
     - the fingers of MB6 in series on one diffusion, all on one gate net (generator ``series``). The regions between them are the chain's inner nodes, and the dummies at the ends are tied to d and s.
   * - ``cc``
     - Cc as MiM units
   * - ``rc``
     - Rc as one res_xhigh_po body
   * - ``guard_ring``, ``nwell_ring``
     - the two rings below

The input pair M1/M2 at its sized 45 fingers of 2.5/2 um a side is not drawn yet. The common-centroid generator splits each device into units of an even finger count, and an odd count has no exact common centroid in two rows. The cells ``mos_nfet``, ``mos_pfet``, ``input_pair``, ``mim`` and ``rpoly`` keep the sizes of the budget. ``signoff`` runs drc, lvs and pex on every cell of the list but ``rc``. The ``rc`` cell fails Magic's P+poly.1a, because Magic takes the body as the resistor marker less 0.08 um at each end, which leaves 0.34 um of the 0.5 um body against its width rule of 0.35 um. It is built, but it is left out of the sign-off library until a sizing run takes a body of at least 0.51 um. The two rings cannot pass signoff's lvs, which refuses a schematic that holds no device. Both stay on ``signoff/pending``.

Guard rings
-----------

``draw_guard_ring`` draws a closed rectangular ring of taps around a region whose lower-left corner is the origin:

.. list-table::
   :header-rows: 1

   * - Argument
     - Meaning
   * - ``kind``
     - ``substrate`` (p+ tap in psdm) or ``nwell`` (n+ tap in nsdm, inside an n-well over the ring and the region)
   * - ``net``
     - the net of the ring's met1 port, ``vss`` for the substrate ring and the pair's well net ``w`` for the n-well ring
   * - ``width``, ``height``
     - the region in um
   * - ``space``
     - the distance from the region to the inner edge of the tap, at least the kit's tap-to-diffusion space of 0.27 um

The tap is 0.41 um wide (a licon with the tap's enclosure on both sides). Each side of the ring's centre line is a whole number of licon pitches (0.34 um, the licon's size and space), so licon sits at that pitch along the whole loop and on every corner. A closed li ring covers the licons, and mcon joins it to a closed met1 strap over the whole tap. In the cell list, ``surrounds`` names the cell whose drawn box is the region. Both rings of the list surround the input pair for now. The substrate ring is meant for the whole first stage (the input pair, the folding sinks, the mirror and the cascodes), and its region comes from the amplifier's layout once that places the stage.

The guard-ring rule
-------------------

``src/ensign_poles/rules/guard_ring.py`` checks a GDS in the manner of the kit's KLayout decks, with every layer and value read from the kit data:

.. list-table::
   :header-rows: 1

   * - Rule
     - Check
   * - GR.a
     - the tap under its implant has a closed loop (a polygon with a hole)
   * - GR.b
     - the implant covers the whole tap of each ring
   * - GR.c
     - met1 covers the whole tap and closes around the ring's hole
   * - GR.d
     - every gate of the cell (poly over diffusion, found by layers) lies inside the hole of a substrate ring
   * - GR.e
     - along the ring's centre line, no gap between neighbouring licons is larger than the licon pitch, plus half a grid step

Run it on one GDS, or with ``make check-rules`` on every built ring cell (the cells of ``RINGS_sky130`` in the ``Makefile``):

.. code-block:: sh

   .venv/bin/python -m ensign_poles.rules.guard_ring build/gds/sky130/guard_ring.gds [--cell NAME]
   make check-rules

It prints a line for each rule and a count of violations. It exits with 0 when every rule holds, 1 on a violation, and 2 when the GDS, the cell or a needed layer cannot be read. ``.ci/run`` runs ``make check-rules`` after the build and fails on a violation. The planted fault ``guard_ring_gap`` (``tests/faults/guard_ring_gap.patch``) cuts a 1 um gap into the top of the tap, and ``signoff`` expects GR.a to report it.
