# Sweep bench cases

These files feed tests/test_sweep_bench.py.

## Bench logs

The two logs are genuine ngspice-45 logs of the sweep bench (egrv/sweep/bench.py), run on this
machine with PDK=ihp-sg13g2 through `egrv.sweep.c2.run_point`. We kept the "Circuit:" line, the
"Measurements for Transient Analysis" header and every measure line, including the lines of
measures that failed, and added a first comment line that names the point.

| File | Variant | dim | Corner | Y switches |
|------|---------|-----|--------|------------|
| dynamic_typ.log | dynamic | 1 | typ | in every run |
| weak_study_075_typ.log | weak_study | 0.75 | typ | in no run, so every t_* measure failed |

Each log came from the following run, with the variant key and dim of its row.

```python
from pathlib import Path
from egrv.char.run import load_corner
from egrv.sweep import c2

corner = load_corner("typ")
variant = [v for v in c2.variants() if v.key == "dynamic"][0]
dut, _ = c2.schematic_dut(variant, 1.0)
point = c2.Point("dynamic", corner, dut, Path("/tmp/sweep_bench_cases/dynamic"), 1.0)
c2.run_point(point)  # writes bench.sp and bench.log in that folder
```

The tests derive the garbled logs from these two by editing single lines.

## LEF case

sizes.lef is a made-up LEF file with a few macros for `c2.lef_sizes`. It holds a macro whose name
begins with another's, a macro without SIZE just before one with SIZE, and two macros whose SIZE is
garbled.
