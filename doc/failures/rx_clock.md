# RX clock path: design failures

## 1. rx_clock unpowered in the deskew bench

The first deskew run found no edge on the spine, and every node inside rx_clock sat at 0 V. ngspice replaces a node name by a parameter of the same name on an instance line that carries more than about 100 nodes. The rx_clock instance has 132, so its `vdd` became the expression `{vdd}`, a new node with nothing on it. A short deck showed the limit between 100 and 101 ports and showed that a supply net with any other name works. The benches now call the supply net `supply`, and any deck that instantiates rx_clock must do the same.

## 2. Duty-cycle error from the slicer clock splitter

The first splitter took sclkb through a pass gate and a weak cross-coupled pair at the middle nodes, straight from the last chain stage. The pair fought the pass gate, the last stage loaded unevenly, and sclk came out 54 ps short of half a period at tt. The splitter now squares the chain output with one inverter, takes sclk through the pass gate and sclkb through an inverter, and places the weak cross-coupled pair on the outputs. The output inverters and the spine driver were then resized, which brought the duty-cycle error at tt to about 5 ps at the low codes.

## 3. Unequal rising and falling steps of a load unit

The first load unit was an NMOS switch and an NMOS gate capacitor. The switch passes only up to about vdd - vt, so one unit moved the rising edge of its stage by about 10.5 ps at tt and the falling edge by about 5.5 ps. Two stages were then put on every code line so that each clock edge took one rising and one falling share of a step. That balanced the delay steps but not the duty cycle, because the two stages of a pair see different input slopes. In the full 128-code sweep at tt the duty-cycle error at sclk grew to 41 ps by code 50, and from code 58 the delay fell again as the clock pulse closed (194 ps of error at code 61).

The unit is now a transmission gate, with its own small inverter for the complement, and a capacitor of one NMOS and one PMOS gate. The deskew_stage bench at tt gives 1.2 ps of difference between the rising and falling step and 6.2 ps of duty shift over a whole pair, against 4 ps and 56 ps before. In the chain at tt the duty-cycle error is about 1 ps at code 0 but still grows to 23 ps by code 16, where the first pair is full, because that pair is driven by the sharper spine edges. The first steps are also about 17.7 ps, which leaves little margin to the 25 ps row at ss. Both are open, and the full sweep at every corner is still to be run.

## 4. Crossing times limited by the time step

With a 20 ps time step the delay at code 0 at ff came out 14 ps longer than with a 5 ps step, and two adjacent steps of the same load came out as 6 and 15 ps. The deskew bench therefore runs with a 10 ps step, which gives the code 0 delay at ff within 3 ps of the 5 ps result. The cost is about 30 CPU seconds a code on a loaded machine, so one corner takes about an hour.

## 5. Crossing skew at ss

The pass gate and the inverter of the splitter track differently with process. At ss the crossing skew between sclk and sclkb is about 22 ps against a few ps at tt and about 6 ps at ff. This is not yet fixed.
