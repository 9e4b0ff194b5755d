# Start-up and power benches

Both benches run the whole modulator on transistors, with integ1 from its reduced extraction, at
the sign-off settings of the modulator runs. Their length is set by what the row needs, because
every cycle costs about 4 s of CPU.

## Start-up

The start-up bench (`benches/startup.sp`) ramps vdda and both references from zero over 10 us,
while the core supply and the clock run from the start, and holds the trim register's reset code
15. `nosdm/settle.py` samples the bit register and both integrators' common modes once a cycle.
The settle count starts at cycle 9, the first rising clock edge after 90% of the ramp, and ends
at the first cycle from which both common modes stay within 50 mV of vcm and the next 64 bits
average one half within 0.05.

The startup row allows 64 cycles. A count of 64 needs its 64-bit window after it, so the record
must hold 9 + 64 + 64 = 137 cycles. The bench records 140 cycles and runs to 142 us. The three
extra cycles let a settle of 65 to 67 cycles print its count, which fails the row. A later settle,
or a record that never settles, stops the measurement with an error, which fails the row as well,
and a record cut short is refused in the same way.

| Corner | Settle, cycles | CPU of the run |
|---|---|---|
| tt | 1 | 610 s |
| ss_cold | 2 | 647 s |
| ff_hot | 1 | 611 s |

These runs were made at commit 48fa288 with `signoff sim signoff/nosdmtrim.toml startup
--corner CORNER` (the command of `make startup`), the three corners side by side. The worst corner
is ss_cold at 2 cycles, the figure of the results table, which was measured on a record of 200
cycles. At about 4.4 s of CPU a cycle, the 60 cycles less save about 4.4 CPU minutes a corner.

## Power

The power bench (`benches/power.sp`) runs the part at the code that the production trim picks for
the corner, with a DC input of zero, from an operating point with the integrators and summing
nodes held at vcm. It lets the loop settle for 8 cycles and then averages the power drawn from
vdda, vrefp, vrefn and vddd over 16 whole cycles, from 8.5 to 24.5 us. The start-up bench settles
in at most 2 cycles from a supply ramp, so 8 cycles from an operating point leave a margin of four.
The bias current sets the figure (vdda draws 187.5 uA, the references 3.3 uW), so the average
needs few cycles.

| Window | power_mw | references_uw | CPU of the bench |
|---|---|---|---|
| 20 cycles of settling, 80 averaged (100.5 us) | 0.622191 | 3.3339 | 460 s |
| 16 cycles of settling, 32 averaged (48.5 us) | 0.622191 | 3.3338 | 267 s |
| 8 cycles of settling, 16 averaged (24.5 us) | 0.622197 | 3.3339 | 244 s |
| the same at code 15, held with `SIGNOFF_CODE=15` | 0.622200 | 3.3339 | 134 s |

The runs were made at tt with `signoff sim signoff/nosdmtrim.toml power --corner tt` (the
command of `make power`) on one CPU each, the first on commit 24028dc and the others on this
bench with the windows shown. The trim picked code 14 in the first three. The shortest window
agrees with the longest within 6 nW, against the row's margin of 0.278 mW (limit 0.9 mW). The
bench's CPU includes its production trim, which it prints as trim_cpu_s (93 s and 115 s in the
second and third runs, on a machine shared with other runs). The run at the held code shows that
the figure does not depend on the code.
