# Recorded runs

`make datasheet` builds `doc/datasheet.md` from the files in this folder alone, so that it needs neither a simulation nor matplotlib. Every figure in the datasheet comes from here.

| Path | Content | Written by |
|---|---|---|
| `gustr/` | the last full run of `signoff/gustr.toml`: its table, values, check items and the trim bench's figures, with `RUN.md` naming the command, the commit whose circuit was run and the date | `scripts/datasheet.py record` |
| `core/` | the same for `signoff/core.toml`, the drawn core alone, with the core's area in `figures.csv` | `scripts/datasheet.py record` |
| `area.csv`, `area_factors.csv` | the area estimate of the macro, per cell and device class, and the layout factors with their sources | `scripts/area_estimate.py` |
| `plots.csv` | the run behind each picture in `doc/plots` | `scripts/plots.py` (`make plots`) |

Only the two files under `gustr/` and `core/` that signoff writes for datasheets (`table.md`, `values.csv`) are copies. The others are extracted from the same run folder and say so in their first line.

## Refreshing after a full run

After `signoff run signoff/gustr.toml` and `signoff run signoff/core.toml` on commit C, from the repository's root:

```
python3 scripts/datasheet.py record gustr build/signoff/gustr --commit C
python3 scripts/datasheet.py record core build/signoff/core --commit C
python3 scripts/area_estimate.py --out doc/runs
make plots PLOT_COMMIT=C
make datasheet
```

`area_estimate.py` reads the leaf netlists, the mapped trim register and the drawn core's resistor cell from `build/` (after `make build`), the cell areas from the kit's Liberty, and the drawn area from `core/`. `make plots` reads the curves that the stability, load_step, startup and psrr benches write into their run folders, and the model bench's `vout_temp.csv`. Give `PLOTS="loop load_step startup psrr layout"` while no run holds the model bench, because the vout_temp plot fails without it.
