# The area ratio Cbci/Cbcx from the npn13G2 PCell

The paper (Section III) splits the base-collector capacitance by the ratio of the junction areas
at low current: Cbci/Cbcx = A_intrinsic / A_extrinsic. The kit's model card ignores `le` and
`we`, so the project takes the ratio from the geometry of the device as simulated (design review
D11). The kit's npn13G2 PCell (library `SG13_dev`) is drawn with KLayout at the instance's Nx, le
and we. `src/geometry.rs` reads the areas and computes the ratio.

## Which layers the PCell draws

`npn13G2_code.py` (kit's `libs.tech/klayout/python/sg13g2_pycell_lib/ihp/`) takes `Nx`, `le`
and `we` as its parameters of the same names. It swaps le and we internally, so the emitter runs
along y. Per emitter it draws the following, at le = 0.9 µm:

| layer | drawn | role (kit layer table) |
|---|---|---|
| EmWind 33/0 | we × le, 0.063 µm² | npn emitter window |
| HeatTrans 51/0 | EmWind + 0.05 µm each side, 0.170 µm² | heat source marker |
| Activ.mask 1/20 | fixed outline, 1.85 × 1.6 µm plus a tab, 3.103 µm²; **does not follow le** | active silicon, added to Activ at mask generation |
| Activ 1/0 | collector contact strip abutting Activ.mask, plus the substrate-tie ring | active silicon |
| nSD.block 7/21 | around the emitter and the base contacts, 5.140 µm² | no n+ S/D implant |

The kit's helper `ihpSG13Pc_delBipLay` strips BiWind 3/0 ("active npn collector region"),
BasPoly 13/0, EmPoly 55/0 and ColWind from the layout, so those masks are made at mask generation
and are not in the drawn cell. Their enclosures of the emitter window are still PCell parameters:
`bipwinx = 0.07u` (across the emitter), `bipwiny = 0.1u` (along it), `empolyx/empolyy`,
`baspolyx`. For the scalable npn13G2L the same BiWind enclosures appear as the constants
`BiWind_enc_hori = 0.07` and `BiWind_enc_vert = 0.1`. In the LVS deck the base terminal is
nSD.block inside TRANS outside Activ.mask, so the base contacts sit on base poly over field
oxide. The emitter must be exactly 0.07 × 0.9 µm ("npn13G2 is a fixed device").

## Which outline bounds the base-collector junction

A junction forms only where the p-type base meets the n-type single-crystal collector. Outside
Activ.mask there is STI. Base poly over STI adds an oxide capacitance, which does not depend on
bias and so belongs in Cbco; it adds nothing to Cbcx. Inside Activ.mask, the n+ S/D implant reaches
whatever nSD.block leaves open. So Activ.mask ∩ nSD.block is the largest area where base and
collector can meet. The layer table names BiWind as the active npn collector region. The collector that the
base meets is therefore inside BiWind, and the PCell's parameters give BiWind as the emitter window
enlarged by 0.07 µm across and 0.1 µm along. The script makes BiWind exactly that way: every drawn
EmWind rectangle is enlarged by the PCell's own `bipwinx` and `bipwiny`. This rests on the layer
table's words and the PCell's parameters. The kit's process specification on this machine gives
no text that can be extracted, so no cross-section shows it.

Intrinsic area = Nx·le·we, which must equal the drawn EmWind. Extrinsic area = junction −
intrinsic. Nx = 1, we = 0.07 µm:

| junction outline | le 0.9 µm: A_junc µm² | Cbci/Cbcx | le 1.8 µm: A_junc µm² | Cbci/Cbcx |
|---|---|---|---|---|
| **BiWind (EmWind + bipwinx, bipwiny)** | 0.2310 | **0.375** | 0.4200 | **0.429** |
| HeatTrans 51/0 | 0.1700 | 0.589 | 0.3230 | 0.640 |
| Activ.mask ∩ nSD.block | 1.8315 | 0.0356 | 1.9188 | 0.0703 |
| Activ.mask 1/20 | 3.1028 | 0.0207 | 3.1028 | 0.0423 |

Card for comparison (`sg13g2_hbt_mod.lib`): cjc = 1.53e-15·(Nx/4), cjep = 3.56e-15·(Nx/4), so
CJC/CJEP = 0.430 at every Nx. BiWind's ratio is 13% below it. HeatTrans's is 37% above. The two
Activ.mask outlines are 12 and 21 times below.

**The project takes BiWind.** The reasons:

1. It is the outline that the layer table names as the collector region.
2. It follows the emitter by the PCell's own parameters, so it moves with Nx and le. The ratio
   does not depend on Nx (BiWind is drawn per emitter), and doubling le moves it by +14%. That
   is the D11 fault, caught on a value.
3. It agrees with the card per unit area. Intrinsic cjc/A = 0.3825 fF / 0.063 µm² = 6.1 fF/µm².
   Extrinsic cjep/A = 0.89 fF / 0.168 µm² = 5.3 fF/µm². The paper's premise of equal capacitance
   per area holds within 13%. For the Activ.mask outlines to hold, the extrinsic junction would
   need to be 12–21 times lower per area.

HeatTrans is a thermal marker, not a mask. Its 0.05 µm margin is a convention of the PCell helper.
The ratio's effect on the Z gate is to be shown in `docs/method.md`.

At le = 1.8 µm the PCell does not draw a working device. Activ.mask stays fixed while the emitter
and contacts move: EmWind reaches 0.0049 µm² outside Activ.mask, and the collector contact strip
(Activ 1/0) no longer touches Activ.mask. The kit's LVS would not extract it. That record serves
only the fault test, which needs a le that changes the geometry. No device at that length is
implied.

## Commands and records

```
$PYTHON_EXE scripts/pcell_npn13g2.py --nx 1 --le 0.9u --we 0.07u --out tests/fixtures/pcell/npn13G2_nx1_le0.9u_we0.07u.json
$PYTHON_EXE scripts/pcell_npn13g2.py --nx 1 --le 1.8u --we 0.07u --out tests/fixtures/pcell/npn13G2_nx1_le1.8u_we0.07u.json
cargo test --lib geometry
```

Under the klayout Python module 0.30.12, with `$PDK_ROOT/ihp-sg13g2` (sha256 of
`npn13G2_code.py` recorded in each record), the script writes two sections:

- `layers`: every drawn layer/datatype's merged area.
- `derived`: `BiWind`, `Activ.mask&nSD.block` and `EmWind-Activ.mask`, each with its rule.

`geometry::area_ratio(nx, le, we, cache_dir)` looks in `cache_dir`, then in the committed
`tests/fixtures/pcell/`, and then runs the script under `$PYTHON_EXE`. It writes the record into
`cache_dir` atomically. `geometry::from_json_layer(path, layer)` gives the ratio for any row of
the table above.
