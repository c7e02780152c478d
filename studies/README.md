# Studies

These schematic-level trials size devices of a cell before its layout exists. Their decks run on schematics/CELL.spice with the kit's models and no layout parasitics, and they are studies, not sign-off benches.

## Keeper of eg_c2wk_1

| file | what it does |
|---|---|
| keeper_c2wk_1.sp | contention, later input B at 50% to Y at 50%, Y rising and falling |
| keeper_hold_c2wk_1.sp | hold droop over 10 us with the inputs parted, Y high and low |
| run_keeper.py | runs both decks for every candidate keeper and writes reports/keeper_c2wk_1.md |

Run the whole trial from the repository root with `make keeper-trial`, or directly:

```
.venv/bin/python studies/run_keeper.py
```

`--cell eg_c2wk_1` is the default, and `--cell eg_c2wk_2` runs the trial of the drive-2 cell below.

It reads the corners and limits from signoff/egrv.limits.toml, writes one run folder per keeper, deck and corner under build/keeper_c2wk_1/, and runs one single-threaded ngspice session for each core it may use (`--jobs N` changes that). The full trial is 88 sessions and took about 27 CPU minutes here, 7 minutes with four at a time. It exits with an error when a run folder's log has an ngspice error, a missing or unparsed measure, or a start state that was not reached. A contention measure that fails inside its 10 ns window is the result "does not switch".

To run one deck by hand, copy it beside the schematic and the kit's .spiceinit in a scratch folder. As written the contention deck runs at ss, 1.08 V, -40 C and the hold deck at tt, 1.20 V, 150 C, both with the keeper that the schematic holds.

```
mkdir -p build/keeper_hand
cp studies/keeper_c2wk_1.sp schematics/eg_c2wk_1.spice \
   $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/keeper_hand/
cd build/keeper_hand && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b keeper_c2wk_1.sp
```

The hold deck limits the step to 1 ns over its 10 us. We compared that once with a 10 ps limit over the first 40 ns (typ, keeper W=0.15u L=0.50u), and the peak droops agreed within 0.05% of vdd.

## Keeper of eg_c2wk_2

eg_c2wk_2 is eg_c2wk_1 with an output inverter of twice the unit size in two fingers. Its keeper is sized by the same runner, candidates and rule, with the cell picked by `--cell`:

| file | what it does |
|---|---|
| keeper_c2wk_2.sp | contention as for eg_c2wk_1, with six sg13g2_inv_1 loads on Y |
| keeper_hold_c2wk_2.sp | hold droop as for eg_c2wk_1, with three sg13g2_inv_1 loads on Y |

```
make keeper-trial KEEPER_CELL=eg_c2wk_2
.venv/bin/python studies/run_keeper.py --cell eg_c2wk_2 --jobs 3
```

The runner reads the rows contention_c2wk_2_rise and _fall and hold_c2wk_2_high and _low, writes its run folders under build/keeper_c2wk_2/ and writes reports/keeper_c2wk_2.md. The contention deck loads Y with six inverters, which is what a drive-2 cell is for, while the description of the contention rows still names three, and the report says so. The hold deck keeps three loads because the lighter load droops more. At fs with W=0.30u L=0.50u, three loads gave a worst droop of 1.05% of vdd and six gave 0.88%.

The cell may take at most 11 sites, which leave room for a keeper gate of at most 0.55 um (C2WK_2_MAX_KEEPER_LENGTH_UM in the runner). The longer candidates are still run for comparison, but they are marked too long for the cell's 11 sites and never chosen. Note that the bound also moves the rule's reference, the best margin among the W=0.30u keepers. Among those that fit, L=0.50u has the best margin, and L=0.40u is within 10 ps of it, so the trial chose W=0.30u L=0.40u.

The full trial is 88 sessions, as for eg_c2wk_1. It took 9 min 50 s with `--jobs 3` (about 28 CPU minutes) on a machine shared with other jobs.

At the slow corner the 1 ns step limit of the hold deck leaves a low Y of the W=0.15u keepers 13 to 18 mV above ground when the inputs part, and that offset makes up most of their slow droop in the report (1.64% to 1.70%). With a 10 ps limit over the first 40 ns, W=0.15u L=0.30u droops 0.82% at slow and the chosen W=0.30u L=0.40u 0.88%, as in the report, so the choice does not change.

## Bridges of eg_c2sym_1

| file | what it does |
|---|---|
| bridge_c2sym_1.sp | delay from the later input to Y, with A later and with B later, Y rising and falling |
| bridge_hold_c2sym_1.sp | hold droop over 10 us with the inputs parted, Y high and low |
| run_bridge.py | runs both decks for every candidate bridge width and writes reports/bridge_c2sym_1.md |

Run the whole trial from the repository root with `make bridge-trial`, or directly:

```
.venv/bin/python studies/run_bridge.py
```

Both bridges, XNY and XPY, take each candidate width in turn. The runner reads the hold corners and limit from the rows hold_c2sym_1_high and _low of signoff/egrv.limits.toml and the delay corner from the slow corner at the temperature of the contention rows, and it reads its logs with read_measures of egrv/ngspice.py, as the keeper trial does, so the same errors stop it. It writes one run folder per width, deck and corner under build/bridge_c2sym_1/. The full trial is 30 sessions and took about 6 CPU minutes here, 72 s with six at a time under `taskset -c 2-7`.

As written, the delay deck runs at ss, 1.08 V, -40 C and the hold deck at tt, 1.20 V, 150 C, both with the bridges that the schematic holds.
