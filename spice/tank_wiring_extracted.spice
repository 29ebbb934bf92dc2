* Tank wiring for runs on the extraction of the drawn blocks: only the wiring between the blocks, which is
* not drawn yet, 30 fF a side; the wiring inside them comes with their extraction. The configuration includes
* this file (spice.include); the level above instantiates it.
.subckt tank_wiring P M VSS
xwire_p P VSS cparasitic c=30f
xwire_m M VSS cparasitic c=30f
.ends
