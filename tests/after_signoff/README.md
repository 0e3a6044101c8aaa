# tests/after_signoff

Checks that read `build/signoff/sacol/spec/values.csv` after `signoff run
signoff/sacol.toml` (step 3 of `make test`). They run after the sign-off run,
never before it: `make test` runs `pytest tests --ignore=tests/after_signoff`
first, and this folder alone afterwards. While it holds no test, `make test`
prints "no after-signoff checks".
