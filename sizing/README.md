# Sizing tables

Gm/ID, switch and cell-delay tables of SG13G2, swept from the kit's models
with ngspice 45 (PSP 103 through OSDI).

## Build

    python3 -m sizing            # sweep (3 ngspice runs at a time), write tables, print design points
    python3 -m sizing build      # tables only
    python3 -m sizing report     # design points from the built tables
    python3 -m pytest tests/test_sizing.py -q

Tables go to `build/sizing/`, decks and logs to `build/work/sizing/`.
The whole build takes about 15 s.

## Corners

Named as in `signoff/channel.limits.toml`: `tt` (27 C, 1.20 V), `ss_cold`
(0 C, 1.08 V), `ss_hot` (85 C, 1.08 V), `ff_cold` (0 C, 1.32 V), `ff_hot`
(85 C, 1.32 V). The lookup also accepts `ss` for `ss_cold` and `ff` for `ff_hot`.

## Tables

| File | Contents |
|------|----------|
| `nmos_<corner>.csv` | W = 10 um; L = 0.13 to 4 um; VDS 0.3, 0.6 V; VSB 0, 0.4 V; VGS 0.1 to 1.0 V in 10 mV |
| `pmos_<corner>.csv` | as NMOS, magnitudes; VSD 0.25, 0.3, 0.6 V; VBS 0 |
| `switch_<corner>.csv` | on-resistance of 1u/0.13u NMOS, PMOS and complementary switches against the node voltage, VDD 1.08, 1.2, 1.32 V |
| `pseudo_<corner>.csv` | zero-bias resistance of two diode-connected NMOS or PMOS back to back, W 1 to 10 um, L 0.13 to 8 um, common level 0.2 to 0.6 V |
| `sg13g2_buf_2_<corner>.csv`, `sg13g2_inv_1_<corner>.csv` | 50% delays and 10-90% output slopes into 20, 50, 100, 200 fF, 100 ps input ramp |

MOS columns: `vgs_V`, `id_A`, `id_w_A_per_m`, `gm_id_per_V`, `gm_gds`, `ft_Hz`
(gm / 2 pi cgg), `cgg_w_fF_per_um` and `cgd_w_fF_per_um` (with overlap and
fringe), `vdsat_V` (PSP vdss), `vth_V`, `gmb_gm`.

## Lookup

    from sizing import table
    point = table.lookup("nmos", "tt", 0.5, gm_id=12, vds=0.3, vsb=0.0)
    point["vgs_V"], point["id_w_A_per_m"], point["ft_Hz"]
    table.width_um("nmos", "tt", 0.5, 12, current=100e-6)

L, VDS and VSB must be swept values; the gm/ID target must lie on the swept
branch above the gm/ID peak. Anything else raises `table.TableError`, as does a
missing, empty or garbled table. VGS is interpolated linearly in gm/ID; ID, ID/W
and fT in log scale.

## Kit facts seen in the tables

- Reverse short-channel effect: the NMOS threshold falls with L (tt, VDS 0.3 V:
  0.42 V at 0.13 um, 0.18 V at 4 um). The PMOS shows it mildly (0.42 to 0.34 V).
- The body effect is weak: VSB = 0.4 V raises the NMOS VGS by about 45 mV at a
  fixed gm/ID.
- OP `cgg` of PSP 103 is intrinsic; the tables add `cgsol` and `cgdol`, which an
  AC gate-current check confirms (32.3 fF = 19.8 + 6.3 + 6.2 fF at 10/0.3 um).
- At ss 0 C and 1.08 V both halves of a 0.13 um complementary switch are below
  threshold at mid-rail: about 76 kOhm for 1 um, against 7 kOhm at tt.
