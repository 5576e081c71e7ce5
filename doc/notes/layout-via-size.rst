Vias lost in the written GDS
============================

The first extraction of the drawn core found 198 nets against 27 in the
schematic, and the GDS held no via1 or via2 shapes at all. The script
painted via1, via2 and via3 at the size of the cut (0.15 and 0.2 um).
Magic draws a contact at the size of its cut plus the narrow metal
enclosure and shrinks it when it writes the GDS, so a cut-sized contact
vanished.

The script paints via1 at 0.26 um, via2 at 0.28 um and via3 at 0.32 um,
and adds the wide enclosure as metal pads. The extraction then matched the
schematic.
