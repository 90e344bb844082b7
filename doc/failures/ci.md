# CI cost: design failures

The CI run must stay within 100 CPU minutes, the user and system time of `/usr/bin/time` around `bash .ci/run`, so that a machine of this kind 1.6 times slower still finishes on two cores within CI's 120 minutes with release 4's flow added.

## 1. CPU budget of 100 minutes

The clean-clone CI run of commit d025c55 took 190.9 CPU minutes on eight cores, and that of commit 8299d9e 191.9. Eight changes were made where nothing is measured, and every row was kept. They are given in this table, each with the run that measured it (schematic with the extracted pair throughout).

| change | cost before | cost after | run |
|---|---|---|---|
| slice resistor fault aimed at a data-path model bench with its own eye row at tt | three model benches of about 5.5 CPU minutes | one bench of 23 to 34 CPU s, caught at 24.6 mV against 100 mV | `signoff sim signoff/lane.toml model_data --corner tt` on commit 5ba53f4, with and without the patch; CI run of 39c1719 |
| deskew load switch fault aimed at a copy of the step row at tt | three deskew benches | one, caught at 28.25 ps against 25 ps | CI run of 39c1719 |
| block runs cut to what they measure | 246 to 306 CPU s a set | about 15 % fewer time points a set | real-number model design failures, section 8 |
| lane deck with a truncation error factor of 30, saving only what it reads, 12 bits of flush | 935 to 1465 CPU s a transistor run | 655 to 790 CPU s | lane design failures, section 10; CI run of 39c1719 |
| demux bench by the trapezoidal rule at 10 ps, shorter data runs, setup and hold search inside them | about 935 CPU s a run | 444 and 486 CPU s | rx_data design failures, sections 25 and 26 |
| deskew bench reading each code on the first edges 400 ps after its switch, 1.5 ns a code | 201 to 223 CPU s a corner | 152 to 179 CPU s | RX clock path design failures, section 20 |
| `make blocks` replaced by rows of the block budgets | its ten benches once unjudged | the same benches once, judged | CI run of 39c1719 |
| the three configurations run at once | one after another | all at once, each with the cores that CI may use | CI run of 39c1719 |

The clean-clone CI run of commit 39c1719, held to two cores with `taskset -c 0,1`, took 117.7 CPU minutes and 59.6 minutes of wall time, and a run of commit f97d2eb beside it, whose lane deck took a truncation error factor of 14, took 132.8 and 69.0. The budget is missed by 17.7 CPU minutes. A run of commit b56e4d4 on all eight cores took 27.0 minutes of wall time and 131.4 CPU minutes, with every row's figure the same, so the CPU time grows when more benches share the machine.

The rows that the locked limits hold set most of what is left. The three transistor lanes took 35.0 CPU minutes between them (`lane_cpu_s`), and the rest of the lane and model benches 33.0, of which the model benches' block runs 10.4 (`block_cpu_s`) and the lane benches' own block runs, training, model eyes and transmit runs 20.0. The slicer's 30 mismatch samples, the deskew and driver benches at three corners and the three fault reruns took 17.4 minutes, and the block budgets' configuration 27.7, of which the two demux runs at ss about 16 and the five clock path runs about 7. A lane deck that carries every block of the data bit and the whole clock lane on transistors cannot be shorter than the 127 compared bits and the worst-case patterns that its rows need, and its settings already move the clock edges by up to 4.5 ps. Reaching 100 minutes needs a cheaper chain block run (its 1.3 ns window per code is three fifths of every set of block runs, and the guard after a code switch asks for more, not less), and demux and clock path benches that reach their settled state in fewer nanoseconds. Those are left with the repair of training at every corner, which changes the chain run anyway, and the budget stays open in `signoff/pending` with this run's figure.

## 2. The StrongARM pair and the replica bench

The clean-clone CI run of commit b166c1c on eight cores, with the StrongARM pair, the replica capture clock and the block budgets at every corner where their benches run, took 156.9 CPU minutes and 29.7 minutes of wall time (`/usr/bin/time` around `bash .ci/run`, empty HOME, exit 0). The block budgets' configuration took 49.2 CPU minutes against 27.7 in the two-core run of commit 39c1719. It now holds the replica bench's 30 mismatch samples at ss and at ff (188 and 219 CPU s on a quiet machine, commit f968c6e, which the sixty runs beside the others took longer than), a third data run at 150 mV in each demux run, and the half-slice, final mux, pad, clock receiver and Vref selector benches at their added corners (about 89 CPU s on a quiet machine). The lane configuration took 104.7 CPU minutes against 87.0. Its lane benches printed 19.2, 18.7 and 21.3 CPU minutes against 18.5, 18.3 and 18.2, and its model benches 5.6, 6.0 and 4.8 against 4.0, 4.4 and 4.6. Part of the rise may be the machine, since the three configurations ran at once with eight jobs each on eight cores, while the run of commit 39c1719 had two cores, and the eight-core run of commit b56e4d4 took 131.4 CPU minutes for the figures of that two-core run; how much was not measured. The budget of 100 CPU minutes stays open as `budget_ci_cpu`.

The last clean-clone CI run, of commit 27eadba, whose changes after b166c1c are documents, a Makefile list and one more row, gave the same figures in 128.0 CPU minutes and 25.5 minutes of wall time: the lane configuration 86.7, the block budgets 39.2, the pair's configuration 1.2 and the unit tests 0.9. The two runs of the same benches thus differ by 29 CPU minutes on this machine.

The run of commit b621b3a, whose replica bench loads the slicer clocks with the data pair's clock inverters, gave the same figures again in 150.4 CPU minutes and 28.3 minutes: the lane configuration 100.0, the block budgets 48.0, the pair's configuration 1.3 and the unit tests 1.1.
