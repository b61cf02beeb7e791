# Clock-path bench at ss_hot and ff_cold

The six clock-path cases that had no figure were run from benches/long.toml on the schematics, without mismatch (`--samples 0`) and on one core (`-j 1`), one case at a time, for example:

```
signoff sim -j 1 --samples 0 --out build/signoff/clockpath.ss_hot.45.1g6 benches/long.toml clockpath --corner ss_hot --at duty_in_pct=45 --at fclk_ghz=1.6
```

Every one of them stopped within 4 s, while the deck was being built, so ngspice was never started and neither duty_pct nor range_flag was measured. Rows duty and duty_flag_clear stay without a figure at these cases. The clock-path module still calls `netlist.without_self_heating`, which was removed when npn13G2 self-heating was kept on in whole-deck runs. The last line of each command.log is:

```
AttributeError: module 'cowmix.netlist' has no attribute 'without_self_heating'
```

The commits after d7072c5 change only the notes, so the bench and the circuit are the same in every run.

| Corner | Input | Clock | Commit | Result | duty_pct (48 to 52%) | range_flag (0) | Core-minutes |
|---|---|---|---|---|---|---|---|
| ss_hot | 45% | 1.6 GHz | e0abfb4 | failed before the simulation | none | none | none, no ngspice run |
| ss_hot | 55% | 1.6 GHz | e0abfb4 | failed before the simulation | none | none | none, no ngspice run |
| ss_hot | 55% | 2.4 GHz | e0abfb4 | failed before the simulation | none | none | none, no ngspice run |
| ff_cold | 45% | 1.6 GHz | 182986a | failed before the simulation | none | none | none, no ngspice run |
| ff_cold | 45% | 2.4 GHz | 182986a | failed before the simulation | none | none | none, no ngspice run |
| ff_cold | 55% | 2.4 GHz | 182986a | failed before the simulation | none | none | none, no ngspice run |

The figures at tt, at ss_hot with a 45% input at 2.4 GHz and at ff_cold with a 55% input at 1.6 GHz are in the note on the clock-path start and run time. They were made on earlier commits whose netlist module still had the function.

The clock-path deck called a helper that turned the npn13G2 thermal node off, which was removed when self-heating was turned back on in every whole-deck run. The call is now dropped, so the clock-path deck runs with self-heating on like the other decks. The figures in the README and the clock-path notes were made with it off, and the bench has not been run since the change.
