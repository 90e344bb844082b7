* -----------------------------------------------------------------------------
* tx_serializer.spice    8:1 serialiser, tap streams and clock lane
* -----------------------------------------------------------------------------

.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 clk rst main preb postb clkline
+ clk250 clk125 vdd vss


* -----------------------------------------------------------------------------
* 1 GHz clock split
* -----------------------------------------------------------------------------
* input buffer
* Its P/N ratio sets the threshold that splits the 50 ps input edge, and was
* chosen so clkline is high for half the period at tt.
xpck1   ckx    clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xnck1   ckx    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* two inverters to c1b
xpck2   cka    ckx    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xnck2   cka    ckx    vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpck3   c1b    cka    vdd    vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 final muxes, a divider, latch clock buffer
xnck3   c1b    cka    vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pass gate and one inverter to c1
* The always-on pass gate stands in for the first inverter of the other
* path, so c1 and c1b cross within a few ps.
xpck4   ckb    vss    ckx    vdd  sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xnck4   ckb    vdd    ckx    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpck5   c1     ckb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnck5   c1     ckb    vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair, pulls the crossings together
xpck6   c1     c1b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnck6   c1     c1b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpck7   c1b    c1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnck7   c1b    c1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

cw_c1    c1   vss 10f  $ about 100 um of met2 to the final muxes
cw_c1b   c1b  vss 10f  $ about 100 um of met2 to the final muxes

* tap latch clocks
* The tap latches run about two inverters behind c1, so a final mux input
* changes only after the output node of its mux has switched. Without the
* delay the deselected input couples into that node at ss and moves the edge.
xpld1   c1x    c1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xnld1   c1x    c1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xpld2   c1d    c1x    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 12 latches
xnld2   c1d    c1x    vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpld3   c1bx   c1b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xnld3   c1bx   c1b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xpld4   c1db   c1bx   vdd    vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnld4   c1db   c1bx   vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_c1d   c1d  vss 15f  $ about 150 um of met2 along the latch row
cw_c1db  c1db vss 15f  $ about 150 um of met2 along the latch row


* -----------------------------------------------------------------------------
* Dividers
* -----------------------------------------------------------------------------
xdiv500  c1   rst c2   c2b  vdd vss div2
xdiv250  c2   rst c4   c4b  vdd vss div2
xdiv125  c4   rst c8   c8b  vdd vss div2

* logic clock buffers
xpcb1   c4x    c4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xncb1   c4x    c4     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpcb2   clk250 c4x    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ clock tree input of the logic
xncb2   clk250 c4x    vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcb3   c8x    c8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xncb3   c8x    c8     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpcb4   clk125 c8x    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncb4   clk125 c8x    vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58


* -----------------------------------------------------------------------------
* 8:4 and 4:2 stages
* -----------------------------------------------------------------------------
* Each 8:4 mux passes A while clk250 is high and holds B from its falling
* edge, the edge on which the logic launches the next word.
xmux04   d0   d4   c4   c4b  s04  vdd vss mux2
xmux26   d2   d6   c4   c4b  s26  vdd vss mux2
xmux15   d1   d5   c4   c4b  s15  vdd vss mux2
xmux37   d3   d7   c4   c4b  s37  vdd vss mux2

* The 4:2 stage runs on c2b because the 8:4 outputs move just after c2 rises.
xmuxev   s04  s26  c2b  c2   even vdd vss mux2
xmuxod   s15  s37  c2b  c2   odd  vdd vss mux2

* inverted pair for preb and postb
xpgi1   evenb  even   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngi1   evenb  even   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgi2   oddb   odd    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngi2   oddb   odd    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42


* -----------------------------------------------------------------------------
* Tap alignment latches
* -----------------------------------------------------------------------------
* Latches on c1db are transparent while c1 is low and those on c1d while it is
* high. Each final mux input comes from a latch of the phase opposite to its
* own selection, so it has settled before it is used.

* main
xlte1     even    c1db  c1d   e1       vdd vss latch
xltmaina  e1      c1d   c1db  maina    vdd vss latch
xlto1     odd     c1db  c1d   o1       vdd vss latch
xlto2     o1      c1d   c1db  o2       vdd vss latch
xltmainb  o2      c1db  c1d   mainb    vdd vss latch

* pre, one bit ahead
xltob1    oddb    c1db  c1d   ob1      vdd vss latch
xltprea   ob1     c1d   c1db  prea     vdd vss latch
xltpreb   evenb   c1db  c1d   preb_b   vdd vss latch

* post, one bit behind
xltob3    prea    c1db  c1d   ob3      vdd vss latch
xltposta  ob3     c1d   c1db  posta    vdd vss latch
xlteb2    preb_b  c1d   c1db  eb2      vdd vss latch
xltpostb  eb2     c1db  c1d   postb_b  vdd vss latch


* -----------------------------------------------------------------------------
* Final muxes
* -----------------------------------------------------------------------------
* A goes out while c1 is low. The clock lane is a fourth mux with its inputs
* tied, so clkline sees the same clock path and load as the data.
xfinmain  maina mainb   c1b c1 main    vdd vss mux2_final
xfinpre   prea  preb_b  c1b c1 preb    vdd vss mux2_final
xfinpost  posta postb_b c1b c1 postb   vdd vss mux2_final
xfinclk   vdd   vss     c1b c1 clkline vdd vss mux2_final

.ends tx_serializer
