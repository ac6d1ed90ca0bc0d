* ----------------------------------------------------------------------------
* qbuf.spice  bit-stream output buffer and its mirror on qb
* ----------------------------------------------------------------------------
* The latch's q feeds the DAC, and through this buffer the FSM and the pin;
* qb feeds the DAC and an equal buffer with an equal load. A load on q alone
* skews the latch's edges and the DAC's charge at each transition, and the
* loop turns that charge into a second harmonic (doc/failures.md, entry 32).
* Two inverter stages keep the pin's load off q, so the pin may carry up to
* the datasheet's rated load without unbalancing q and qb.

.subckt qbuf q qb qout vdd vss

* -- q: the pin and the FSM's input --------------------------------------------
xq    q     vss vss vdd vdd qout sky130_fd_sc_hd__buf_2    $ 1.7 fF at q

* -- qb: the same buffer into a dummy load --------------------------------------
xqb   qb    vss vss vdd vdd qbd  sky130_fd_sc_hd__buf_2
xcd   qbd   vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85   $ 50 fF: a short pin wire

.ends qbuf
