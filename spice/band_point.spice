* Band point of each corner for the whole-circuit trim and decision decks: 2.60 GHz on the shielded coil (pgs 1)
* and 2.30 GHz on the unshielded one. A small-signal sweep of the extracted tank side at tail code 0 (band codes
* 18 to 31 unshielded and 0 to 7 shielded, VTUNE 0.5 to 1.0 V in steps of 50 mV) gave the first points; the trim
* deck's runs there read 0.11 to 0.25% under 2.30 GHz and 0.40 to 0.61% under 2.60 GHz, and VTUNE is interpolated
* on the sweep from those offsets. The trim deck prints the frequency it runs at. The shielded codes are even,
* because the decision deck drives bits 1 and 2 alone. The corner is known here only by its supply.
.param band_code = {pgs > 0.5 ? (vdd < 1.14 ? 4 : 6) : (vdd < 1.14 ? 24 : vdd < 1.26 ? 27 : 29)}
.param band_vtune = {pgs > 0.5 ? (vdd < 1.14 ? 0.78 : vdd < 1.26 ? 0.67 : 0.78) : (vdd < 1.14 ? 0.75 : vdd < 1.26 ? 0.74 : 0.9)}
.param band_bit0 = {band_code - 2 * floor(band_code / 2)}
.param band_bit1 = {floor(band_code / 2) - 2 * floor(band_code / 4)}
.param band_bit2 = {floor(band_code / 4) - 2 * floor(band_code / 8)}
.param band_bit3 = {floor(band_code / 8) - 2 * floor(band_code / 16)}
.param band_bit4 = {floor(band_code / 16)}
