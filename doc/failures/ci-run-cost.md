# Cost of the CI run

CI aims at 30 minutes and must stay under 60 on 8 cores. The clean-clone `.ci/run` of commit
ad0f355 took 85 minutes, that of caf6060 74 minutes and that of 23c4a4a, with every change below
that is kept, 71 minutes (6 before the sign-off runs, 61 for the models configuration's spec check,
5 for its faults).

## Cause

The sign-off run is bound by the CPU of its transient runs. The locked rows ask for 3,595 cycles of
the whole modulator on transistors: nine runs of 321 cycles (three inputs at three corners), three
start-up runs of 202 cycles and one power run of 100. At the 3.86 s a cycle of a tt run alone on
an idle machine (`make sim` at tt, KLU) that is 231 CPU minutes, 29 minutes of all eight cores. With
every core busy a run costs about 5 s of CPU a cycle (caf6060: about 27 CPU minutes for each
modulator run), so the transient runs alone fill about 37 minutes of the eight cores. Every trimmed
bench then runs its own block parameters and production trim (16 of them, about 4 CPU minutes each
under load), and the modulator runs away from 27 C and 3.3 V also the corner's own block runs for
the model; the model bench, rctrim, the edges bench with 30 mismatch samples, the loop gains, the
logic bench and the flow add the rest. In the caf6060 run the models configuration's spec check took
57 minutes, its faults 7.4 minutes, and what came before it 8.5 minutes.

## Attempts

| Attempt | Measured | Kept |
|---|---|---|
| reltol 1e-3 and a 50 ns step limit | stops at clock edges (note Step collapse at clock edges) | no |
| PSP compiled with voltage limiting | two of six whole-modulator runs still stopped (same note) | no |
| integ1's extraction reduced (`layout/reduce.py`) | 10.3 to 3.5 s a cycle at tt (note Cost of the extracted integ1 in transient runs) | yes |
| KLU in place of Sparse 1.3 | first 21 cycles at tt: 82.6 against 96.7 s, the same steps, states within 0.3 uV | yes |
| 10 ns step limit in place of 5 ns, with KLU | 17% fewer accepted steps but 9% fewer Newton iterations; on a loaded machine 93 s against 87 s for 21 cycles | no: the saving is small and the looser limit is not shown safe at clock edges |
| no saves of the inner nets | 127 against 133 s for 21 cycles on a loaded machine | no: node_range needs them |
| twelve runs at a time in place of eight, so that the ninth modulator run does not wait | spec check 57 minutes (caf6060, with KLU) against 60 (ad0f355) | yes |
| block runs and the model bench's model runs side by side | one block call 43 s against 125 s in the ad0f355 run; the model bench at ss_cold 3.7 minutes with its model runs side by side and 3.2 with its block runs side by side too, against 6.8 in the ad0f355 run (that run's machine was loaded, these were not); the CPU is the same | yes |
| the block run's DAC delays at a 1 ns step limit | 45.5 to 6.6 s for the edges deck under load; delays within 0.8 ps at tt and 1.3 ps at ss_cold | yes |
| the edges bench itself at 1 ns | the skews of the ten ss_cold samples moved by up to 5 ps, at 200 ps by up to 2 ps | no |
| the tt block runs during the model's build, the tests beside the nominal table | what comes before the sign-off run: 8.5 to 6.2 minutes | yes |
| the production trim inside each bench on the integrator and DAC edge block runs alone, a fine pass of three codes at 2^18 cycles | `make rctrim CORNER=tt` at commit 7b98237: 112 s of CPU against 211 s, the same code 14 and the same figures | yes |
| a coarse pass at 2^14 cycles | the 107 Hz tone is not resolved from DC | no |
| the start-up record at 140 cycles, the power average over 16 cycles after 8 | start-up about 4.4 CPU minutes less a corner with the same settle counts; power 460 to 244 s of CPU at tt, within 6 nW (note Start-up and power benches) | yes |
| job counts from the CPUs that CI may use, the nominal table on all of them before the sign-off runs | the same order on 8 CPUs; on 2 every part still runs | yes |
| PSP and r3_cmc built with Newton limiting under the kit's module names, loaded through the sign-off configuration | signoff's own .spiceinit loads the kit's OSDI files before any entry of the configuration, and ngspice binds a model card to the first module of a name (an r3_cmc with doubled body current loaded after the kit's gave the kit's current), so the sign-off runs cannot use them | no: tool, and the limited models serve only the project's own targets outside the sign-off |

## State

The clean-clone `.ci/run` of commit 6b28552, with every change above that is kept, took 58.9
minutes of wall time and 424.2 CPU minutes on 8 CPUs, against the aim of 30 minutes and the budget
of 180 CPU minutes, and within 2% of the 430 CPU minutes of the rerun of 11c8429. Its nine
modulator runs cost 8.1 to 8.6 s a cycle of wall time, with twelve runs sharing the CPUs, and
`make model-equivalence` ran for 853 s beside them. The run's CPU was not broken down by part, so
it is not measured where the CPU saved on the trim and on the start-up and power runs went. The clean-clone `.ci/run` of commit 4b98b2f
under `taskset -c 0,1`, with an empty HOME, took 220.9 minutes of wall time and 436.1 CPU minutes
on 2 CPUs, within 3% of the 8-CPU run's CPU, and passed both configurations. Its nine modulator runs
cost 7.5 to 10.1 s a cycle of wall time, three at a time beside the other jobs, and the work on the machine's
other six CPUs shared no core with it. That is beyond the 120 minutes at which CI is stopped. The transient runs alone need more than the budget while the sign-off keeps the kit's
device models at reltol 1e-4 with a 5 ns limit, so run_cost stays in signoff/pending.
