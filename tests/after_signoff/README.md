# tests/after_signoff

Checks that read what `signoff run signoff/sacol.toml` left in `build/signoff/sacol/` (the run logs
under `spec/`, the extracted netlist under `netlists/`), step 4 of `make test`. They run after the
sign-off run, never before it: `make test` runs `pytest tests --ignore=tests/after_signoff` first,
and this folder alone afterwards. A missing run folder, log or line fails them.

| file | checks |
|---|---|
| `test_crosschecks.py` | sigma(T1) at tt, 27 C against the input pair's Pelgrom estimate; `keep` against charge sharing with C_in from the extracted netlist; Q against a known positive dV; `t_resolve_ns` against a run at half the tran step |
| `test_near_zero.py` | dV = 0 inside the ERR band of every sample (listed miss until step 2) |
