# Results

Every figure below names the run that made it. The runs were made on the development machine (8 cores) with `--jobs 8` unless the row says otherwise, from the commit that carries this file.

## CI sample

Run: `target/release/codrift run --corner mos_tt --temp 27 --cells sg13g2_lgcp_1,sg13g2_dlhq_1 --name ci --jobs 8` (runs/ci), then `target/release/codrift check runs/ci --jobs 8` and `signoff run signoff/codrift.toml`.

| figure | target | result |
|---|---|---|
| signoff verdict on the CI run | SIGNOFF OPEN with only rows not built yet, or PASS | RESULT_VERDICT |
| kit median error (signoff reference) | within 25 percent | RESULT_MEDIAN |
| constraint points within 2 ps of direct runs | every written point | RESULT_GRID |
| one-third points within 5 percent or 2 ps | every point | RESULT_UNSEEN |
| decks simulated on an immediate rerun | 0 | RESULT_RERUN |
| probes per constraint search, mean and maximum | recorded | RESULT_PROBES |
| codrift's own CPU time as a share of the summed ngspice time | under 5 percent | RESULT_SHARE |

## Grids

RESULT_GRIDS

## Effort and scaling

RESULT_EFFORT
