# Swing and settings runs

These whole-modulator runs are make targets outside CI. Each is one `signoff sim` run of the
modulator bench, on transistors with integ1 from its reduced extraction and every other block a
schematic, 320 cycles from the zero state, on a machine shared with other runs. The figures are
taken from the tables that `scripts/modulator_runs.py` writes for each target. In every run no
inner net went more than 0.38 V beyond a rail and no step fell below 0.25 ps, so each run stayed
physical.

## Sign-off settings against a 2 ns step limit

`make settings-check` runs the modulator at tt, xin = 0.5, once with the sign-off settings
(reltol 1e-4, 5 ns step limit) and once with reltol 1e-4 and a 2 ns step limit. The weighted
density agrees exactly, well within one bit's weight (128/16512, or 0.0078), and the swing
margins differ by 5.8 mV, within 20 mV.

| Settings | Code | Density | density_error | swing_margin_v | x1_peak_v | x2_peak_v | x2_settled_peak_v | Shortest step | Seconds a cycle |
|---|---|---|---|---|---|---|---|---|---|
| reltol 1e-4, 5 ns | 13 | 0.749031 | 0.00097 | 1.2789 V | 0.690 V | 0.717 V | 0.680 V | 0.59 ps | 3.99 |
| reltol 1e-4, 2 ns | 13 | 0.749031 | 0.00097 | 1.2847 V | 0.678 V | 0.704 V | 0.669 V | 0.57 ps | 5.25 |

## Untrimmed part

`make untrimmed` runs the part at code 15, the trim register's reset value, at xin = 0.5. Both
runs keep the function and swing limits of the trimmed part.

| Corner | density_error | swing_margin_v | x1_peak_v | x2_peak_v | x2_settled_peak_v | junction_excursion_v | Shortest step | Seconds a cycle |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.00073 | 1.0615 V | 0.534 V | 0.540 V | 0.510 V | 0.32 V | 2.5 ps | 4.64 |
| ff_hot | 0.00115 | 1.1919 V | 0.835 V | 0.916 V | 0.900 V | 0.38 V | 1.3 ps | 3.95 |

## Swing at 0.6, 0.8 and 0.9 of full scale

`make swing-sweep` runs the trimmed part at tt and ff_hot at 0.6, 0.8 and 0.9 of full scale. Every
run keeps its density within 0.015 and its outputs 0.5 V from the rails. At 0.9 of full scale OTA2's
outputs come close to their limit at tt, where x2 reaches 2.17 V differential and leaves 0.54 V of
margin. These runs shared the machine with the sign-off run, so their seconds a cycle are high.

| Corner | xin | Code | density_error | swing_margin_v | x1_peak_v | x2_peak_v | x2_settled_peak_v | Shortest step | Seconds a cycle |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.6 | 13 | 0.00113 | 1.2733 V | 0.698 V | 0.667 V | 0.637 V | 1.4 ps | 9.42 |
| tt | 0.8 | 13 | 0.00150 | 1.1194 V | 0.847 V | 1.022 V | 1.018 V | 1.4 ps | 8.78 |
| tt | 0.9 | 13 | 0.00178 | 0.5421 V | 0.922 V | 2.174 V | 2.168 V | 1.4 ps | 8.46 |
| ff_hot | 0.6 | 25 | 0.00149 | 1.3429 V | 0.608 V | 0.560 V | 0.529 V | 0.77 ps | 9.42 |
| ff_hot | 0.8 | 25 | 0.00193 | 1.2858 V | 0.725 V | 0.644 V | 0.644 V | 1.3 ps | 8.91 |
| ff_hot | 0.9 | 25 | 0.00214 | 1.0058 V | 0.801 V | 1.305 V | 1.300 V | 0.25 ps | 8.25 |
