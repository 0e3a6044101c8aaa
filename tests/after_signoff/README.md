# tests/after_signoff

Checks that read what `signoff run signoff/sacol.toml` left in `build/signoff/sacol/` (the run logs
under `spec/`, the extracted netlist under `netlists/`), step 4 of `make test`. They run after the
sign-off run, never before it: `make test` runs `pytest tests --ignore=tests/after_signoff` first,
and this folder alone afterwards. A missing run folder, log or line fails them.

| file | checks |
|---|---|
| `test_crosschecks.py` | sigma(T1) at tt, 27 C against the input pair's Pelgrom estimate; `keep` against charge sharing with C_in and the swap switches' channel from the extracted netlist (shares of W L Cox from `benches/diag/gate_share.sp`); Q against a known positive dV; `t_resolve_ns` and one offset run against runs at half the tran step |
| `test_err_crosschecks.py` | the cs bench's `dv_clear_mv` against the ERR band that the offset bench found for the same sample (tt, 27 C and ss, -40 C); `hys_mv` against the lift measured directly, with and without the hysteresis capacitors (tt, 27 C, sample 1) |
| `test_energy.py` | `e_read_fj` against the hand sum of C VDD^2 from the extracted netlist (mesial_strobe/energy.py), tt, 27 C |
| `test_near_zero.py` | dV = 0 inside the ERR band of every offset sample at the 15 points; the band's far edge at least 5 mV past 0 (a listed miss: 2.2 mV at sf, -40 C, signoff/pending) |
