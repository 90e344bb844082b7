# TX serialiser design failures

The failures below were met while the serialiser was closed on its schematic benches. Each one is kept with its cause and fix.

## 1. Final mux edges followed the bit history

In the first mux2_final the clock transistors sat next to the output node and the data transistors at the rails. When an input had been low and then rose while its branch was off, the node between the two PMOS devices stayed charged to vdd. On the next select it shared that charge with the output node and held the falling edge back by up to 9 ps. The tied clock lane mux never sees this, so the spread against clkline reached 19.5 ps at tt.

The clock transistors were moved to the rails and the data transistors to the output. An internal node is then either joined to the output or cut off from it, and the spread within one edge type fell to 3 ps.

## 2. Rising and falling final mux outputs were 20 ps apart

With 2.0 um PMOS against 1.0 um NMOS in the clocked stacks, the output node rose more slowly than it fell. Data falling on the edge where clkline rose came 23 ps late, and the worst edge skew was 25.7 ps against the 10 ps budget. The PMOS stacks were widened to 2.6 um, which gave the best balance over the corners of the sizes tried (2.0 to 3.2 um). The mux2_final bench then showed 5.8 ps at tt.

## 3. The forwarded clock had a duty-cycle error of 26 ps

c1 was high for 526 ps of each period and clkline for 472 ps, so the even and odd bits were 28 ps apart in width. The threshold of the first clock inverter (2.0/1.0 um) sat low on the 50 ps input edge. Its PMOS was widened, and after the change in section 5 it was set to 2.6 um. The serializer bench then measured bit widths of 499 to 501 ps at tt. The threshold moves with the corner, so about 9 ps of error remains at ss and ff, and a slower clock source will show more.

## 4. A falling input needed twice the latch setup time of a rising one

The latch input stack had 1.26 um PMOS against 0.84 um NMOS. A falling D had to pull the storage node up through the weak stack, and needed 133 ps of setup against 72 ps for a rising D. The PMOS were widened to 1.68 um in the latch and in the retiming latch of mux2. Setup fell to 102 ps and clock to Q to 100 ps at tt. Every tap latch has at least 400 ps of setup slack in the tree, so the change gives margin and fixes no error.

## 5. Tap latch outputs disturbed the final mux at ss

The first assembly met the skew budget at tt (6.9 ps) but measured 13.9 ps at ss and 10.1 ps at ff, while the mux2_final bench alone showed 7.3 ps at ss. The tap latches were clocked by c1 and c1b, so each one opened on the edge at which its final mux stopped selecting it. At ss its new output reached the data transistors next to the mux output node about 125 ps after the edge, while that node was still crossing (85 to 103 ps after the edge). The coupling moved the edge by an amount that depended on the data.

The tap latches now run on c1d and c1db, two inverters behind c1 and c1b, so a deselected input moves only after the output node has switched. The delay takes about two inverter delays from the 375 ps that the latch bench leaves between clock to Q and the select edge at ss. With the final sizes the worst skew is 3.5 ps at tt, 8.0 ps at ss and 6.3 ps at ff.

## 6. Only the first divider was reset

The first div2 reset by holding its input node low, so q fell on the next rising edge of clk. In the tree the 500 MHz divider then held its output low, and the 250 and 125 MHz dividers saw no edge during reset and kept whatever state they had. The serialiser still worked, because every stage follows clk250, but the state of clk250 and clk125 after reset was left to the initial conditions. A reset device now pulls the output stage low at once. The div2 bench asserts reset a second time while the next divider is high and checks that it falls with its own clock stopped.

## 7. Final mux bench on an outdated load

The mux2_final and serializer benches loaded the final mux with 84 fF, an estimate made before tx_driver had its stream buffers. With the buffers as the real next stage, the final mux's data edge lies 11.7 ps from the clock lane's edge at tt instead of 5.8 ps. A resize tuned on the old load (last stage 6/3 µm) held every corner within 6.4 ps there, but gave 33 ps at ss, -40 °C on the real load, so it was withdrawn and the release 1 sizes were kept. The benches now carry the real load, and the skew is open (doc/crossed_corners.md, section 4.1).
