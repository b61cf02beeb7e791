# Clock-path bench at the corners

The clock-path bench was run from benches/long.toml on the schematics, with npn13G2 self-heating on, without mismatch (`--samples 0`) and on one core (`-j 1`), one case at a time, for example:

```
signoff sim -j 1 --samples 0 --out build/signoff/clockpath.ss_hot.45.2g4 benches/long.toml clockpath --corner ss_hot --at duty_in_pct=45 --at fclk_ghz=2.4
```

Each case holds its integrators at the preset of its corner and case until 35 ns, lets the loops run, and reads the output duty over the last 16 cycles (see the note on the clock-path start and run time). A bench run settles for 20 ns after the release. To find where a case settles, it was also run with `CLOCKPATH_SETTLE_NS=80`, which makes the run 60 ns longer and changes nothing else.

## Results

"Still to come" is the change of output duty between the two halves of the window, scaled by a 30 ns time constant over the spacing of the halves. The bench refuses a case where it exceeds 0.1%, and then prints no duty_pct and no range_flag. For a refused run the table gives the duty of the window from the log, which is not a settled figure. The dcc columns give each integrator's mean over the window and, in brackets, its change from the first to the second half.

RESULTS_TABLE

## What the runs show

RESULTS_TEXT
