* Tank wiring for runs on the schematics of the drawn blocks: the wiring inside the core, varactor and band
* bank and between them, as one estimate of 90 fF a side. It gives the band bottom of the extracted tank side
* at fast_hot (small-signal sweep of Magic's extraction, every finger its own device): 2.2506 GHz against
* 2.2500 GHz. The configuration includes this file (spice.include); the level above instantiates it.
.subckt tank_wiring P M VSS
xwire_p P VSS cparasitic c=90f
xwire_m M VSS cparasitic c=90f
.ends
