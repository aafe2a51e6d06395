Layout primitives
=================

The primitives draw matched devices from the kit's own device generators and return them as placed cells that
you can ring, assemble and write. Each call runs on its own, with no layout, canvas or device library to set up
first. The blocks of the library use the same placement code through their internal calls.

First calls
-----------

::

    from echolattice import Kit, prim

    kit = Kit("sky130A")
    pair = prim.diff_pair(kit, w=4, l=4, fingers=4, pattern="ABBA", dummies=1)
    mir = prim.mirror(kit, ratio=(1, 2), l=8, dummies=1)
    ring = prim.guard_ring(kit, around=[pair, mir], kind="psub")
    cell = prim.assemble(kit, [pair, mir, ring], name="prim_demo")
    cell.write("build/sky130A/prim_demo")

``write`` gives ``prim_demo.gds`` and ``prim_demo.spice`` in that folder. All lengths are in um. The devices
are drawn by the kit's generator once per size and cached under ``build/devices/KIT``. Call
``prim.set_device_root(path)`` to cache them elsewhere.

Placed primitives
-----------------

Every call returns a ``Primitive``. It is a klayout cell of its own with a pin on metal2 at its top edge for
each port, together with its netlist and the centroid of each tag.

==========================  =======================================================================
Member                      Meaning
==========================  =======================================================================
``cell``, ``layout``        the klayout cell, named after the primitive, and the layout that holds it
``ports``                   the nets with a labelled pin, in the order of the netlist's subcircuit
``pins[net]``               the top of each port's pin in the cell's own frame
``box`` and ``bbox``        the bounding box in the cell's frame, and with the placement added
``centroid(tag)``           the mean of the tag's device centres, with the placement added
``spice()``                 the netlist as one subcircuit, one line for each tag's devices in parallel
``place(x, y)``             puts the cell's origin at (x, y) and returns the primitive
``write(folder)``           writes ``NAME.gds`` and ``NAME.spice`` and returns both paths
==========================  =======================================================================

A primitive that you have not placed is set beside the others, left to right with bottoms level, by the first
``guard_ring`` or ``assemble`` call that needs its place.

Differential pair
~~~~~~~~~~~~~~~~~

``diff_pair(kit, w, l, fingers, pattern="ABBA", dummies=1, well="shared", kind="pmos", nets=None,
rails=None, nf=1, name="diff_pair")`` draws ``fingers`` units for each side, A and B. Each unit is one device
of total width ``w`` over ``nf`` fingers.

=============  ====================================================================================
Pattern        Rows and finger counts
=============  ====================================================================================
``ABBA``       one row, an even number of units for each side, both centroids at the row's centre
``ABAB``       one row, any number of units, the centroids one unit pitch apart
``ABBA/BAAB``  two rows, a multiple of four units for each side, both centroids at the middle
=============  ====================================================================================

``nets`` maps A and B to (source, drain, gate, body). By default the sides share the source S, and their
drains and gates are DA, DB, GA and GB. A PMOS pair in a shared well sits in an n-tap ring on its body net,
which is the VDD rail unless you name another. With ``well="split"`` each PMOS unit has its own n-well island
with a tap on its side's body net, WA and WB by default, as a well-input pair needs. An NMOS pair's body is the
substrate, which a p-substrate ring around it ties. Dummies at both row ends have every terminal on the rail of
their kind, VDD for PMOS and VSS for NMOS, so they stay off. ``rails`` renames the two rails.

The default pair has the ports S, DA, DB, GA, GB and VDD.

Current mirror
~~~~~~~~~~~~~~

``mirror(kit, ratio=(1, 2), l=8, w=4, dummies=1, kind="nmos", nets=None, rails=None, rows=1,
name="mirror")`` draws ``ratio[0]`` reference units (tag A) and ``ratio[1]`` output units (tag B). ``nets``
maps each tag to (source, drain, gate). By default the sources sit on the rail of the kind, and the reference
is diode-connected on REF with the output on OUT. The default NMOS mirror has the ports REF, OUT and VSS.

With more than one row, each tag is shared evenly over the rows and a remainder goes to rows that mirror each
other about the middle, so both centroids sit at the middle row. For example ``ratio=(2, 4), rows=2`` gives two
rows of B A B. The channels between rows are padded to one height for this. A count that cannot be balanced,
such as one reference unit over two rows, is refused with a message that says so. A PMOS mirror sits in an
n-tap ring on VDD.

Guard ring
~~~~~~~~~~

``guard_ring(kit, around, kind="psub", name="ring", net=None)`` draws a closed tap ring around the union of
the primitives in ``around``. Its hole clears their boxes by the kit's spacing of n-well to diffusion plus the
implant's enclosure of the tap. A ``psub`` ring ties the substrate, and its net defaults to the body net of the
NMOS primitives inside, else VSS. An ``nwell`` ring fills its hole with n-well, so it takes only primitives
that sit in a well of its own net. The ring is labelled ``guard:NAME:KIND`` for the enclosure check, and its net
has a metal1 pin at the ring's top left corner.

Assembly
~~~~~~~~

``assemble(kit, parts, name)`` copies the parts into one cell. Each port rises on metal2 from its pin to a pin
on the cell's top edge, and ports of one name are joined by a metal3 track above the parts. A ring's net rises
from its corner through a via, so the VSS of a mirror meets the VSS of the ring around it. The netlist is flat,
with each device line named after its part and tag. The result is a primitive again, and its tags read
``PART.TAG``.

Errors
------

Each call checks its arguments before it draws anything and raises ``PatternError`` or ``PrimitiveError``, both
``ValueError``, with a message that names the fault. These calls are refused.

====================================================  ============================================================
Call                                                  Reason
====================================================  ============================================================
``guard_ring(kit, around=[])``                        a ring needs at least one primitive
``guard_ring`` around primitives of two kits          a ring holds primitives of its own kit only
``guard_ring(kit, around=[mir], kind="nwell")``       the NMOS mirror would sit in the ring's n-well
``mirror(kit, ratio=(0, 1))``                         each count of the ratio must be a positive integer
``mirror(kit, ratio=(1, 2), rows=2)``                 one reference unit cannot be balanced over two rows
``diff_pair(kit, ..., fingers=3, pattern="ABBA")``    ABBA needs an even number of units for each side
``assemble`` of two parts that overlap                place them apart, or leave them to ``assemble``
``assemble`` of two parts with one name               each part needs its own cell name
====================================================  ============================================================

Second kit
----------

The same calls run on ihp-sg13g2 with ``Kit("ihp-sg13g2")``, and ``prim_demo`` builds on it with
``--kit ihp-sg13g2``. The devices come from the kit's SG13_dev PCells, each with a contacted poly pad at the
bottom of every finger, so the rows join their gates as on sky130A. No primitive names a layer of either kit.
They draw taps and contacts through the kit file's ``[contact]`` table, which lists the cuts from diffusion up
to metal1 with the conductor over each, and gives the tap layer and the implant of each tap kind. A cut's size,
space and enclosure are the rules ``CUT_size``, ``CUT_space`` and ``CONDUCTOR_enclose_CUT`` in ``[rules]``.

============================  ===========================  ==========================================
Kit file entry                sky130A                      ihp-sg13g2
============================  ===========================  ==========================================
contact stack                 licon under li1, mcon        Cont under Metal1
                              under met1
tap layer                     tap                          Activ, which device diffusion shares
substrate tap implant         psdm                         pSD
well tap implant              nsdm                         none, the tap is Activ in NWell
device line parameters        ``W= L= nf= m=`` in um       ``w=..u l=..u ng= m=``
============================  ===========================  ==========================================

The ``[netlist]`` table names the parameters and their unit on each device line of ``spice()``.

Series stacks
-------------

On ihp-sg13g2 a long NMOS, longer than the model's 10 um, is a stack of devices in series with one gate net.
A schematic places it as an instance of the project subcircuit ``lv_nmos_stackK``, where K is the number
of devices, with the pins D, G, S and B in that order and the width and length of one device::

    XND1 D1 D1 VSS VSS lv_nmos_stack16 w=2.8u l=10u m=1

The subcircuit is drawn in ``xschem/ihp-sg13g2/lv_nmos_stackK.sch`` as K ``sg13_lv_nmos`` devices of
``ng=1`` from D to S, which ``scripts/stack_schematic.py K`` writes with its symbol. The exported netlist holds the
block's subcircuit first and the stack subcircuits after it. ``netlist.sizes`` reads such an instance as one device
of the base model with the width and length of each device, ``nf`` 1 and ``stack`` K. Every other device has
``stack`` 1. It refuses a stack whose devices differ in size, do not run in one chain from D to S, or whose
subcircuit the file does not define.

``DeviceLibrary.mos(kind, w, l, nf=1, stack=K)`` draws the kit's PCell with K gates over one diffusion and
removes the contact columns between them, with their Metal1 strips, so that only the source column at the left
and the drain column at the right remain. Each gate gets its pad below, as on any device, and the row's gate
bar joins them. The gates keep the PCell's pitch of L plus 0.38 um, so a stack16 of L 10 um is 166.38 um long
(``test_stack_length_by_hand`` in ``tests/test_devices_ihp.py``). The terminal finder tells a stack from
parallel fingers by the contact columns between the gates.

In the OTA a stack is one unit of its row, with its source, drain and gate nets. The dummies at the ends of
its row are single devices of the stack's width and length. The row width limit grows to the widest row of one
unit and its two dummies, and where no fold in pairs fits, each unit goes to the shortest row. The input pair
takes no stacks, and sky130A refuses a stack with a ``DeviceError``.

The sign-off LVS takes a subcircuit whose name begins with ``sg13_`` for a kit device, so a schematic with
``lv_nmos_stackK`` instances does not match its layout there. The same netlist with the stacks renamed
``lv_nmos_stackK`` matches, with each stack's devices in series.

Demonstration cell
------------------

``prim_demo`` is the cell of the first calls above: the ABBA pair and the 1:2 mirror in one p-substrate ring,
with every port raised to a pin. It is signed off with the section, so DRC, LVS and extraction run on the
primitives on their own as well as inside the OTA. You build it with ::

    make prim-demo KIT=sky130A

or ``python -m echolattice build prim-demo --kit sky130A``, which writes ``build/sky130A/prim_demo/``. With
``KIT=ihp-sg13g2`` it writes ``build/ihp-sg13g2/prim_demo/``, which ``signoff/sos_sg13g2.toml`` signs off.

=====  ================================================================
Port   Function
=====  ================================================================
S      common source of the pair
DA     drain of side A
DB     drain of side B
GA     gate of side A
GB     gate of side B
VDD    n-well of the pair, its n-tap ring and its dummies
REF    drain and gate of the mirror's reference
OUT    drain of the mirror's output
VSS    sources of the mirror, its dummies and the p-substrate ring
=====  ================================================================
