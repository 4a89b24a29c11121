# Sizing tables

Made by `make sizing` (`.venv/bin/python -m poibias.sizing all`, code in `poibias/sizing.py`) with
ngspice and the kit's models; each file's header says what made it, when (`date -u`), the model
library, corner and bias. One part alone: `python -m poibias.sizing gmid|inv|core`. The decks and
their raw output go to `build/sizing/` (not committed). Corners: tt = mos_tt, 27 C, 1.2 V; slow =
mos_ss (res_wcs, cap_wcs), -20 C, 1.08 V; fast = mos_ff (res_bcs, cap_bcs), 85 C, 1.32 V.

| file | what |
|---|---|
| `gmid_<nmos\|pmos>_<corner>.tsv` | sg13_lv_nmos / sg13_lv_pmos, W = 4 um, L = 0.5, 1, 2, 4, 8 um, \|VDS\| = 0.4 V, VSB = 0, \|VGS\| 0.15 to 1.0 V in 10 mV: ID/W, gm/ID, gds/ID, ID/(W L) and Cgg/(W L). gm, gds, ids and cgg are the PSP instance's operating-point values from a `.dc` sweep (gm checked against a difference of ids). |
| `inv_delay_<corner>.tsv` | inverter, NMOS W = 0.3, 0.5, 1 um and PMOS twice that, L = 0.13 um, into 5, 10, 20, 50 fF, ideal 50 ps input edges, at the corner's VDD: tpHL, tpLH (50 % to 50 %), output fall and rise times (90-10 %, 10-90 %). |
| `core_supply.tsv` | `ip/poibias_core.sp` alone with NBD tied to NBG, 2 uA into NBG until 20 us, VDD held at 1.08, 1.2 and 1.32 V: the PB diode branch current and the core's whole VDD current at each (mean of the last 5 us), their change in % of the 1.2 V value (plan budget 2 %, a target), and how flat the windows were. |

Reading a table: `lookup(table, col, at_col, value, **match)` interpolates linearly between
neighbouring rows, after `match` keeps the rows wanted (`l_um=4`, or a range such as `vgs=(0.3, 1.0)`).
It raises when the value lies outside the rows or is crossed more than once; gm/ID peaks in weak
inversion, so a value near the peak needs a range on `vgs`.

```python
from poibias.sizing import lookup
lookup("sizing/gmid_nmos_tt.tsv", "id_w", "gm_id", 14, l_um=4)   # ID/W (A/um) at gm/ID = 14 /V
```
