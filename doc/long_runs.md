# plumsa: long runs

Some runs take longer than a sign-off bench may (30 CPU-minutes a corner), so they are make targets
and their results are recorded here, failures too. Each entry names the command, the commit it ran
at and what it showed. Every figure comes from the schematic (transistors with wire loads), with
the logic co-simulated.

## Whole transistor loop with the lost reference

The quiet run (2 us locked at N = 6.01 with the modulator running, ring and divider in transistors)
first ran only as a make target, since it cost 36 to 52 CPU-minutes a corner. With the blocks of
that time it cost about 21 CPU-minutes, so the sign-off's lostref bench ran it at every corner and
the make target was dropped. The bench now runs the quiet run as a settling run (the ring and
divider behavioural and fitted to the transistor ring) with 1 us locked, and no make target keeps
the transistor form. The runs that led there:

| run | commit | figures |
|---|---|---|
| `make lostref-quiet CORNER=tt` (the bench's quiet run alone, the mux left out with its measured loads) | d1c1425 | closing with FB 6.02 ns ahead of REF, lock flag 640 ns later, 2.01 us locked, no lost-reference flag while REF ran; REF then stopped high: flag and freeze 2.01 periods after the first missing edge. 1451 CPU-s in all, the quiet run 1246 (3.29 us of loop). |
| the same at ss | d1c1425 | failed before its figures: FB 8.88 ns ahead at the closing, not about 5 ns (doc/failures.md, closed-loop benches); the quiet run itself took 976 CPU-s |
| the same, earlier form | 6884a9b | 0 flags over 2.33 us locked; 2.01 periods; 4137 CPU-s in all (quiet run about 2815) |
| the same, first attempt | before 6884a9b | killed by the sign-off's 45-minute wall-clock time-out during the quiet run; no figure |

## Whole transistor compare run (`make compare-whole CORNER=tt`)

| run | commit | figures |
|---|---|---|
| `signoff sim signoff/pll.toml compare --corner tt` (the bench's whole form, now `make compare-whole CORNER=tt`) | ba6dd86 | N = 6, band 6 (609.8 MHz at mid-supply), Icp code 3; the closing is the step (FB 2.01 ns ahead, -1.7% in frequency, no cycle slip): lock error 29.8 ppm over the settled window; settling 0.675 us (transistors) against 0.655 us (model), 2.97%; overshoot 35.1% against 28.7%, 18.3%. 1755 CPU-s with the fit. |
| the same, first attempt | before ba6dd86 | lock error 168.6 ppm, a miss: the settled window opened at the 5% settling point while the phase error was still decaying (the model read about -209 ppm over the same window). Fix: the window opens once the phase error stays within 20 ps of its final value. |

As for the quiet run, the blocks have changed since, and the whole form has not been repeated.
