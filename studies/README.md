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

It reads the corners and limits from signoff/egrv.limits.toml, writes one run folder per keeper, deck and corner under build/keeper_c2wk_1/, and runs one single-threaded ngspice session for each core it may use (`--jobs N` changes that). The full trial is 88 sessions and took about 27 CPU minutes here, 7 minutes with four at a time. It exits with an error when a run folder's log has an ngspice error, a missing or unparsed measure, or a start state that was not reached. A contention measure that fails inside its 10 ns window is the result "does not switch".

To run one deck by hand, copy it beside the schematic and the kit's .spiceinit in a scratch folder. As written the contention deck runs at ss, 1.08 V, -40 C and the hold deck at tt, 1.20 V, 150 C, both with the keeper that the schematic holds.

```
mkdir -p build/keeper_hand
cp studies/keeper_c2wk_1.sp schematics/eg_c2wk_1.spice \
   $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/keeper_hand/
cd build/keeper_hand && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b keeper_c2wk_1.sp
```

The hold deck limits the step to 1 ns over its 10 us. We compared that once with a 10 ps limit over the first 40 ns (typ, keeper W=0.15u L=0.50u), and the peak droops agreed within 0.05% of vdd.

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
