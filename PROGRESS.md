# Model branch progress

## Works
- `model/fromb_model.sv`: real-number model (charge equations, C-V polynomial, finite gain with droop,
  one-pole settling, output limits, cutoff banks, flag and $error on a bank joined and parked at once).
  `model/fromb_model_tb.cpp` drives it; `fromb/model.py` builds it in Verilator (-G parameters, temp folder).
- Bench `model` (`scripts/model.py`, `fromb/blockruns.py`, `fromb/modelfit.py`, `benches/ota_fit.sp`).
  `signoff sim signoff/fromb.toml model --corner C`, all four corners pass model_f3db:

  | corner | f3db_error_pct | model kHz | transistors kHz | thd_2vpp_dbc | ota_swing_v | CPU |
  |---|---|---|---|---|---|---|
  | typ | 0.079 | 100.048 | 99.970 | -79.1 | 0.531 | 2m44s |
  | slow | 0.253 | 99.432 | 99.684 | -74.4 | 0.648 | 2m59s |
  | slow_hot | 0.271 | 99.305 | 99.575 | -20.8 (3.0 V, clipped, typ-only row) | 0.404 | 2m36s |
  | fast | 0.182 | 100.360 | 100.178 | -70.4 | 0.529 | 3m02s |

  CPU is over the 2.5 min aim: the transistors' f3db deck alone takes 2.3 to 2.7 min.
  (Times measured before the unused common-mode sweep left benches/ota_fit.sp; figures unchanged at typ.)
- Rows `model_swing` (min 0.25 V, every corner) and `model_swing_typ` (min 0.5 V, typ) on `model.ota_swing_v`.
- Fault `tests/faults/bias_pcascode_replica.patch` (p cascode replica M7 of fromb_bias at half width):
  on a copy with `make netlists`, `signoff sim ... model --corner typ` gave ota_swing_v 0.459 V
  (model_swing_typ missed), thd_2vpp -28.2 dBc, f3db_error 0.081%.
- `make sweep CORNER=typ` (`scripts/sweep.py`): 3.2 CPU-min, build/sweep/typ/{thd.csv,fit.csv,thd.png};
  figures in doc/model.rst, plot copied to doc/sweep_typ.png.
- Tests: tests/test_modelfit.py, tests/test_model.py (two Verilator builds, about 45 s).

## Changed outside new files
- scripts/cv.py uses fromb/direct.py for its direct run (same output).
- signoff/fromb.toml (bench, rows, fault), signoff/pending (model rows removed), Makefile (sweep),
  README.md, doc/benches.rst.

## Missing
- The bench's cell list will gain the bank and level-shifter cells at merge.
