Guard-ring enclosure check
==========================

The library's own enclosure check reads a GDS file and judges every guard ring in one cell. You run it with ::

    python3 -m echolattice.check.enclosure GDS [--kit sky130A] [--cell TOP] [--all-guarded]

It reads the GDS and not the Python objects that drew it, so a patched layout is judged as drawn. It flattens
one cell, merges the taps and judges every guard ring it finds by three rules. It runs on both kits, with
``--kit ihp-sg13g2`` for the second. The library's ``guard_ring`` primitive labels each ring it draws, and the
OTA is checked with ``--all-guarded``, because every transistor of the OTA sits in a ring.

Taps and layers
---------------

The check takes its layers from the kit file. A tap is a shape on the kit's tap layer that lies inside every
layer of its kind's ``inside`` list in the ``[contact]`` table and outside every layer of its ``outside`` list.
A contact is a shape on the first cut of the kit's contact stack, the cut that lands on diffusion.

==========  =========  =============================  ============================  =======  ===========
Kit         Tap layer  Substrate tap (psub)           Well tap (nwell)              Contact  Label layer
==========  =========  =============================  ============================  =======  ===========
sky130A     tap        any tap                        any tap                       licon    text
ihp-sg13g2  Activ      under pSD and outside NWell    in NWell and not under pSD    Cont     TEXT
==========  =========  =============================  ============================  =======  ===========

On ihp-sg13g2 diffusion and taps share Activ, so an Activ ring with no pSD outside NWell is n+ diffusion and
not a tap, and the same holds for an Activ ring under pSD inside NWell. A label on such a ring is an open ring.

Finding rings
-------------

A text on the kit's text layer that reads ``guard:<name>:<psub|nwell>`` names the merged tap polygon that holds
its point, edges included. When no tap holds the point, the label takes the tap polygon within two tap widths
whose lower-left corner lies nearest to it. A tap polygon with exactly one hole and no label is judged too,
under the name ``unlabelled@(x, y)``. Tap polygons without a hole and without a label are ordinary taps and are
not judged. The kind in the label is reported, and it is not compared with the kind of tap found under it.

Open rings
----------

A labelled ring whose tap polygon has no hole is open. The fault gives the stretches where the area inside the
tap's bounding box reaches the edge of that box, which is where the ring is broken. A label with no tap within
reach is open too. A tap polygon with more than one hole is a fault, because a ring has exactly one, so two
rings must not touch.

Guarded devices
---------------

A device is a merged diffusion polygon that poly overlaps with non-zero area. A device belongs to a ring when
it overlaps or touches the ring's outer boundary, filled. It passes only when it lies wholly within the ring's
hole. Edges shared with the hole count as inside, because spacing to the tap is left to DRC. A device that
belongs to no ring is counted in the summary as outside all rings. With ``--all-guarded`` it is a fault. Devices
are judged only against closed rings, because an open ring has no hole to hold them. On ihp-sg13g2 a device
whose Activ touches a ring's Activ merges with it, so the fault names the merged polygon, and the ring's tap
is no longer rectangular.

Contact gap
-----------

The outer boundary and the hole of a closed ring must both be rectangles, and the centre line runs midway
between them on each side. Each part of a contact that lies over the ring's tap is projected onto every
side whose tap strip it overlaps, clamped to that side's length. The longest stretch of the closed centre line
with no projection on it is the ring's contact gap, including a stretch across the corner where the walk
starts. The ring fails when the gap exceeds the rule ``tap_distance`` in the kit file, and a ring with no
contact at all fails whatever its length. A ring that is not rectangular fails, because its gap cannot be
judged. Lengths are compared in half database units, so the comparison is exact.

Exit status
-----------

====  =======================================================================================
Exit  Meaning
====  =======================================================================================
0     every ring passed, and the one summary line names each ring with its devices and gap
1     at least one fault, one line each, naming the ring and the place in um
2     nothing could be judged: a missing, unreadable or garbled GDS, an unknown kit or cell, a
      layout with no guard ring, or a crash of the check
====  =======================================================================================
