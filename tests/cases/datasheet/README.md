# Inputs of tests/test_datasheet.py

Excerpts of the project's own sign-off outputs, for the datasheet generator's tests:

- `trimlevel/values.csv`: 40 of the 142 value lines of `signoff run signoff/trimlevel.toml` in a
  clean clone of commit 717f54b (build/signoff/trimlevel/spec/values.csv there); rlm_trimmed
  and zout cut to samples 1 to 3 and 1 to 2 at tt and ss. Five lines follow them, one for each
  row that the excerpt had left out and that the run measured (subeye_width, rlm_untrimmed,
  vmargin, noise, jitter): the value that the run's table.md gives as that row's worst, at its
  place, to table.md's five digits, so that every row the table calls measured has a value.
- `trimlevel/table.md`: that run's table, whole (the generator reads one status a row of the
  configuration), and the thirteen rows that the specification gained after that run
  (subeye_period to xtalk_penalty, then hbt_vce_on, hbt_vcb and rlm_trimmed_load), written for
  these tests in the form signoff gives a row with no value (status "not measured", "not
  measured (stretch)" for a stretch row; limits as signoff words them): no run has made them
  yet. Its rows stand in the order of the specification's rows now (grouped by bench, the
  two-lane rows first), each matched to that run's row by its text, and lv_stress's text is the
  specification's present one (its other cells as they were). The seven rows that the locked
  limits gained next (nrz_errors to nrz_ami_agreement after subeye_period, hv_rated_length after
  hbt_vcb) came in the same way: the six NRZ rows' lines are those of `signoff sim
  signoff/trimlevel.toml lane --corner tt --at nrz=1` on the working tree of this change, whole
  (the lane bench refuses the NRZ mode, so they have no value); hv_rated_length's line is written
  in their form, with its limit as signoff words lv_stress's.
- `tx_drv/values.csv`, `tx_drv/table.md`: `signoff run signoff/tx_drv.toml` on the working tree
  of commit 8225870, whole.
- `trimlevel/report.json`, `tx_drv/report.json`: stand-ins written for these tests, holding only
  the keys that the generator reads (`name`, `verdict`), with the verdicts those two runs ended
  with (SIGNOFF FAIL for trimlevel at 717f54b, SIGNOFF OPEN for tx_drv at 8225870); signoff's
  own report.json holds more.
- `tx_coil/values.csv`, `tx_coil/table.md`, `tx_coil/report.json`: a hand-made case, written
  for these tests in the shape of the tx_drv files above (no run of signoff/tx_coil.toml made
  them, and none was run for them): row coil_srf at the four corners of
  signoff/tx_coil.limits.toml, unequal stand-in values near the coil's recorded figure (34.21
  tt, 34.16 ss, 34.25 ff, 34.18 ss_cold GHz; only ss's 34.16 GHz and the 34.16 to 34.25 span
  are recorded, in docs/failures.md's entry on the drawn output stage's return loss), the
  netlist column "layout" as in tx_drv's values.csv, the table's row in the form of tx_drv's
  (limit "at least 30", its worst at ss, status "met": the words assumed for a met row of an
  analog configuration, not read from a run), and a report holding only `name` and `verdict`
  (PASS).
- `pending`: signoff/pending's header comment and three of its rows (two as at commit 717f54b,
  and return_loss_drawn as it stands since commit 875a56d), then the ten rows of the rows not
  built yet, as signoff/pending held them, the rows hbt_vce_on, hbt_vcb and rlm_trimmed_load
  as signoff/pending held them then, and the rows of the seven rows gained since and of
  tx_mux4_drawn as signoff/pending holds them now.
- `xtalk_tt.log`: the command.log of `signoff sim signoff/trimlevel.toml xtalk --corner tt` on
  commit 9849f01 (build/.../spec/xtalk/tt/command.log there), whole: the two-lane bench's
  printed lines (`name = value`) among its other lines.
- `xtalk_ss_cold.log`: the two-lane bench's lines at ss_cold on the same commit, where its
  signoff run stopped at the latch check and printed no figure (docs/failures.md, the two-lane
  bench at ss_cold): the printed lines of its working option `--reuse` on that run's record
  (steps 4 and 5 again), then its lines that start "xtalk ss_cold:" (the one naming the run's
  folder left out). Its sub-eyes are closed, so it holds no model_error_pct or ami_error_pct,
  as the bench prints them then.
- `trimlevel_tx.ami`: a stand-in parameter file written for these tests only (not the
  project's AMI model): a few parameters in IBIS-AMI syntax that pyibis-ami's parser reads.
- `readme_results.md`: the README's table of results that the generator writes from these
  inputs (its tx_coil line and the first line's tx_coil verdict added when tx_coil's case came
  in; the generator wrote the whole block again and the rest of it was unchanged; written
  again when table.md took the locked limits' present order of rows, every line as before but
  in that order, lv_stress's in its present wording and the three rows gained added; written
  again when the seven rows above came in, the other lines unchanged) (the lines between the README's results markers; `--commit 0123456789ab --date
  "2026-12-19 12:59 UTC"`), written by the generator and then compared, cell by cell, with
  values.csv, table.md and pending above; the test holds the generator to it.

The tests copy them into a temporary clone layout, change values where a case needs it, and
write small stand-in files into the run's bench folders (the lane's eye.png at each corner, the
model's training.png and bathtub.png at tt and plant.json at each corner, the two-lane bench's
eye.png at tt, and the two xtalk logs above as its command.log), whose bytes name the file and
its corner; no plot is committed here.
