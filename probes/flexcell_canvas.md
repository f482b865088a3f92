# Flexcell canvas probe

This note tells you whether c4m-flexcell can draw clean cells on a 3.78 um
canvas for the half-row layout engine. Its violation counts come from the run
named under Results, made with c4m-flexcell 0.4.7, PDKMaster 0.12.1,
c4m-pdk-ihpsg13g2 0.1.3, pdkmaster-io-klayout 0.1.8 and KLayout 0.30.12.

**Answer: not as flexcell ships.** Flexcell draws a well tap under each
supply rail in every cell. With 0.44 um rails the tap overlaps the
transistors, and no canvas setting moves it. The in-rail taps need rails of
at least 1.12 um (c4m's own width). If you leave the in-rail taps out of the
cells (a short subclass, canvas tuned_5), all three cells are clean except
for the latch-up rules LU.a and LU.b. Those rules are met once you put a tap
cell in the row. Flexcell's own tap cell then leaves one pSD.d error at its
boundary.

## How flexcell builds a cell

`c4m.flexcell.canvas.StdCellCanvas` holds the row rules. A cell is a list of
active columns (source/drain or transistor), poly rows and metal1 columns.
The solver in `activecolumnscell.py` places them.

| canvas setting | meaning |
| --- | --- |
| `cell_height` | row height |
| `cell_horplacement_grid` | cell width step |
| `m1_vssrail_width`, `m1_vddrail_width` | metal1 rail widths |
| `well_edge_height` | NWell bottom edge |
| `nmos_min_w`, `pmos_min_w` | width of `w_size="min"` devices |
| `min_m1_space` (optional) | global metal1 space |

There are no settings for contacts or taps. Every cell calls
`ActiveColumnsCellFrame.set_width`, which always draws:

- a p tap and an n tap under the rails, 0.30 um high;
- the transistor pSD from the well edge up to the top of the p diffusion.

The canvas aligns the supply source/drain contact with the inner edge of the
rail. The nmos diffusion therefore starts 0.23 um inside that edge, and every
nmos in the cell starts at the same height. The nmos gate must stay
0.30 um (pSD.j) from the tap's pSD, which ends at 0.585 um. So the rail must
be at least 0.585 + 0.30 + 0.23 = 1.115 um, which is 1.12 um on the grid.

## The cells

The probe defines the transmission gate and the clocked inverter itself, using
flexcell's column API. The transmission gate uses the same pattern as
flexcell's mux2 pass gates. The inverter is flexcell's `inv_x1`.

| cell | pins | devices |
| --- | --- | --- |
| `inv_x1` | i, nq, vdd, vss | flexcell `inv(drive=1)` |
| `tgate_x1` | a, b, enable, enable_n, vdd, vss | nmos (gate enable) and pmos (gate enable_n) in parallel between a and b |
| `clkinv_x1` | i, clock, clock_n, nq, vdd, vss | vss–N(i)–N(clock)–nq and vdd–P(i)–P(clock_n)–nq; the clock devices sit next to nq |

The probe checked the netlists flexcell generated on the control canvas:
device terminals and nets are as listed above. LVS was not run.

## Running the probe

```
cd /work/main
.venv/bin/python probes/flexcell_canvas.py RUN_FOLDER
```

The script:

1. builds the three cells on each canvas;
2. writes `CANVAS_CELL.gds` into RUN_FOLDER with pdkmaster-io-klayout's
   `export2db`, and `CANVAS_row.gds` for tuned_4 and tuned_5;
3. prints a table of the files written, or of the error for a cell that
   failed to build.

Use `--canvas NAME` (repeatable) to draw a subset. The script runs no DRC.
DRC evidence for these cells, if it is needed again, comes from the project's
sign-off command, `signoff`, not from a wrapper of the kit's deck.

## Canvases tried

All tuned canvases use cell height 3.78 um and a 0.48 um grid.

| canvas | rails (um) | nmos / pmos min w (um) | well edge (um) | in-rail taps |
| --- | --- | --- | --- | --- |
| control (c4m `stdcellcanvas`) | 1.12 | 0.78 / 0.78 | 2.66 (height 5.31, grid 0.80) | yes |
| tuned_1 | 0.44 | 0.78 / 0.78 | 1.89 | yes |
| tuned_2 | 0.44 | 0.50 / 0.70 | 1.70 | yes |
| tuned_3 (rails off target) | 1.00 | 0.50 / 0.50 | 1.89 | yes |
| tuned_4 | 0.44 | 0.50 / 0.70 | 1.89 | left out |
| tuned_5 | 0.44 | 0.78 / 0.78 | 1.89 | left out |

"Left out" means the probe's `WithoutRailTaps` mixin. It replaces
`set_width`, draws only the transistor pSD, and skips the taps. This is a code
change, not a canvas setting.

For tuned_4 and tuned_5, the `row` cell is flexcell's `tie_diff_w2` tap cell
followed by the three cells, abutted. The plain `tie` cell was not used: on
this canvas it draws pSD over its own n tap.

## Results

The counts below come from one run on 2026-12-19 of
probes/flexcell_canvas.py as it was at commit 8b1a963 ("Template, column
placer and aster_latch_ref_1 through signoff"), one DRC at a time or two at
once on 8 cores. That version of the script ran the kit's KLayout deck on each
cell, with its extra rules on (so LU.a and LU.b were checked) and density off:

```
python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
    --path=CELL.gds --topcell=CELL --run_dir=RUN_DIR --no_density
```

and counted `<item>` per category in the `*_full.lyrdb` the deck wrote. The
script now only draws the cells, so running it does not reproduce this table.

| canvas | cell | width (um) | DRC (s) | rules broken (violations) |
| --- | --- | --- | --- | --- |
| control | inv_x1 | 1.60 | 21 | none |
| control | tgate_x1 | 2.40 | 20 | none |
| control | clkinv_x1 | 2.40 | 18 | none |
| tuned_1 | inv_x1 | 1.44 | 18 | Cnt.f 2, CntB.a 4, CntB.a1 2, CntB.b2 2, CntB.d 4, CntB.h1 2, CntB.j 2, Gat.c 2, LU.a 1, M1.c1 2, pSD.i 1 |
| tuned_1 | tgate_x1 | 2.40 | 16 | Cnt.j 2, Gat.c 2, LU.a 1, pSD.i 1 |
| tuned_1 | clkinv_x1 | 2.40 | 17 | Cnt.d 2, Cnt.f 2, Cnt.j 2, CntB.a 4, CntB.a1 2, CntB.b2 2, CntB.f 2, CntB.h1 2, Gat.c 4, LU.a 1, M1.c1 2, pSD.i 2 |
| tuned_2 | inv_x1 | 1.44 | 18 | Cnt.f 2, CntB.a 4, CntB.a1 2, CntB.b2 2, CntB.d 4, CntB.h1 2, CntB.j 2, Gat.c 2, LU.a 1, M1.c1 2, pSD.i 1 |
| tuned_2 | tgate_x1 | 2.40 | 17 | Cnt.g1 2, Cnt.j 2, Gat.c 2, LU.a 1, M1.b 2, pSD.i 1 |
| tuned_2 | clkinv_x1 | 2.40 | 18 | Cnt.d 2, Cnt.f 2, Cnt.g1 1, Cnt.j 2, CntB.a 4, CntB.a1 2, CntB.b2 2, CntB.f 2, CntB.h1 2, Gat.c 4, LU.a 1, M1.b 1, M1.c1 2, pSD.i 2 |
| tuned_3 | inv_x1 | 1.44 | 19 | pSD.j 1 |
| tuned_3 | tgate_x1 | 2.40 | 18 | M1.b 4, pSD.j 1 |
| tuned_3 | clkinv_x1 | 2.40 | 18 | M1.b 2, pSD.j 2 |
| tuned_4 | inv_x1 | 1.44 | 17 | LU.a 1, LU.b 1 |
| tuned_4 | tgate_x1 | 2.40 | 17 | LU.a 1, LU.b 1, M1.b 2 |
| tuned_4 | clkinv_x1 | 2.40 | 17 | LU.a 1, LU.b 1, M1.b 1 |
| tuned_4 | row | 7.20 | 21 | M1.b 3, pSD.d 1 |
| tuned_5 | inv_x1 | 1.44 | 17 | LU.a 1, LU.b 1 |
| tuned_5 | tgate_x1 | 2.40 | 17 | LU.a 1, LU.b 1 |
| tuned_5 | clkinv_x1 | 2.40 | 20 | LU.a 1, LU.b 1 |
| tuned_5 | row | 7.20 | 22 | pSD.d 1 |

A single-cell DRC took 16–22 s. The full run (21 DRCs, two at a time) took
3 min 10 s.

## What the errors mean

- **tuned_1 and tuned_2.** These reproduce the earlier probe: the taps under
  the 0.44 um rails merge with the nmos and pmos diffusion.
  - The gate poly crosses the taps: Gat.c, Cnt.j.
  - The tap contacts and the supply contacts merge into bars: CntB.*, M1.c1.
  - The transistor pSD covers the n tap, so the cell has no n tie: pSD.i,
    LU.a.

  Changing the device widths or the well edge does not move any of this.
- **tuned_3.** With 1.00 um rails the taps fit, but the nmos gate is 0.185 um
  from the tap pSD (pSD.j needs 0.30 um).
- **M1.b in tuned_2, tuned_3 and tuned_4.** The 0.50 um nmos puts a signal
  contact's metal1 0.105 um from the vss rail. The 0.78 um devices
  (tuned_5) avoid this.
- **tuned_5.** The only errors are LU.a and LU.b, and the row check clears
  both. The remaining pSD.d comes from `tie_diff_w2`: its pSD extends 0.075 um
  past its right edge, which leaves it 0.03 um from the inverter's nmos
  diffusion. A tap cell for this canvas needs its pSD clipped at the
  boundary.

## Not run or not checked

- **Rows mirrored to share a rail.** Not checked. In the tuned_5 cells the
  gate poly ends 0.03 um from the cell's top and bottom edges. Two mirrored
  rows would therefore put poly 0.06 um apart, under the 0.18 um Gat.b
  minimum. Expect this to need a canvas change or a post-edit.
- **Rail width between 1.00 and 1.12 um.** Not run. 1.12 um comes from the
  arithmetic above, and the control canvas confirms it.
- **LVS, antenna and density.** Not run. Density was off (`--no_density`).
- **Widths other than 0.50/0.70 and 0.78.** Not tried.
- **Your own tap cell.** The probe did not write one, so it does not show
  that a clipped tap cell clears pSD.d.
- **venv rebuilt during the probe.** The DRC results above come from the
  venv as it was at 20:32 UTC. Just after that run, other work rebuilt
  `/work/main/.venv`, and pdkmaster, c4m and klayout were missing for a
  short time. They came back at the same versions. The probe script then
  rebuilt the control and tuned_5 cells without error, with its `--no-drc`
  option of that commit. The DRC was not rerun on those rebuilt cells.
