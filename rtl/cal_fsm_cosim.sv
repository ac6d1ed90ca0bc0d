// ----------------------------------------------------------------------------
// cal_fsm_cosim.sv  the calibration FSM as ngspice's d_cosim runs it
// ----------------------------------------------------------------------------
// Simulation only: the top module that cells/fsm_cosim.spice co-simulates in
// Icarus. The flow and the FSM's own bench take rtl/cal_fsm.sv alone.
//
// In silicon the flops' asynchronous reset is a level: with rst_n low from
// power-up they hold their reset state as soon as they have a supply. Icarus
// starts every input at 0 without an event, so a reset held low from time
// zero is never seen, and the outputs stay unknown (vdd/2 at the bridges)
// until the first clock edge reaches the FSM. With a ramping supply that edge
// comes only once the clock buffer's swing passes the bridge's threshold,
// halfway up the ramp. Here the reset that cal_fsm sees is high for the
// first picosecond and then follows rst_n, so a reset held low from the start
// falls at 1 ps, as the level acts in silicon.
`timescale 1ns/1ps

module cal_fsm_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       q,
    output logic [4:0] code,
    output logic       rst1,
    output logic       rst2,
    output logic       dsw,
    output logic       hold,
    output logic       sel,
    output logic       \force ,
    output logic       done
);

    logic power_up = 1'b1;
    initial #0.001 power_up = 1'b0;

    cal_fsm fsm (
        .clk    (clk),
        .rst_n  (rst_n | power_up),
        .q      (q),
        .code   (code),
        .rst1   (rst1),
        .rst2   (rst2),
        .dsw    (dsw),
        .hold   (hold),
        .sel    (sel),
        .\force (\force ),
        .done   (done)
    );

endmodule
