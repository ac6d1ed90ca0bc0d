// ----------------------------------------------------------------------------
// cal_fsm.sv  successive-approximation calibration controller
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       q,
    output logic [4:0] code,
    output logic       rst1,
    output logic       rst2,
    output logic       dsw,
    output logic       hold,
    output logic       sel,
    // force is a keyword of the language, so this port's name is escaped
    output logic       \force ,
    output logic       done
);

    localparam logic [4:0] NOMINAL_CODE = 5'b01011;
    localparam logic [4:0] FIRST_TRIAL  = 5'b10000;

    // Rising edges held in the reset state after rst_n's release. The OTAs'
    // start-up devices take up to 5.7 us to pull them off a latched state
    // (inputs and outputs at vdd); the search must not decide before that.
    localparam int POWER_UP_WAIT = 24;   // 9.375 us at 2.56 MHz

    typedef logic [$clog2(POWER_UP_WAIT + 1) - 1:0] wait_t;

    typedef enum logic [2:0] {
        IDLE,
        START,
        INTEGRATE,
        SETTLE,
        DECIDE,
        RUN
    } state_t;

    // ------------------------------------------------------------------------
    // Rising-edge half: sequence and switch controls
    // ------------------------------------------------------------------------
    state_t     state, state_next;
    logic [4:0] trial, trial_next;
    wait_t      pwr_wait, pwr_wait_next;
    logic       started;
    logic       open1;
    logic       open2;
    logic       deciding;
    logic       window_next;

    always_comb begin
        state_next = state;
        trial_next = trial;
        pwr_wait_next = pwr_wait;

        case (state)
            IDLE:
                if (pwr_wait == '0)
                    state_next = START;
                else
                    pwr_wait_next = pwr_wait - 1'b1;
            START:     state_next = INTEGRATE;
            INTEGRATE: state_next = SETTLE;
            SETTLE:    state_next = DECIDE;
            DECIDE:
                if (trial == 5'b00000) begin
                    state_next = RUN;
                end else begin
                    state_next = INTEGRATE;
                    trial_next = trial >> 1;
                end
            RUN:       state_next = RUN;
            default:   state_next = IDLE;
        endcase
    end

    assign window_next = state_next == INTEGRATE || state_next == SETTLE || state_next == DECIDE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            trial    <= FIRST_TRIAL;
            pwr_wait <= wait_t'(POWER_UP_WAIT);
            started  <= 1'b0;
            open1    <= 1'b0;
            open2    <= 1'b0;
            deciding <= 1'b0;
            dsw      <= 1'b0;
            hold     <= 1'b1;
            \force   <= 1'b1;
            done     <= 1'b0;
        end else begin
            state    <= state_next;
            trial    <= trial_next;
            pwr_wait <= pwr_wait_next;
            started  <= state_next != IDLE;

            // trial 00000 is the verify window
            open1    <= window_next || state_next == RUN;
            open2    <= (window_next && trial_next == 5'b00000) || state_next == RUN;
            deciding <= state_next == DECIDE;

            dsw      <= state_next == INTEGRATE || state_next == RUN;
            hold     <= state_next != RUN;
            \force   <= state_next != RUN;
            done     <= state_next == RUN;
        end
    end

    // ------------------------------------------------------------------------
    // Falling-edge half: decisions, code and resets
    // ------------------------------------------------------------------------
    logic [4:0] search_code;
    logic       decided;
    logic       keep;

    // An unresolved latch (x or z) must write 0, never X, into the code.
    assign keep = (q === 1'b1);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            search_code <= FIRST_TRIAL;
            decided     <= 1'b0;
            sel         <= 1'b1;
        end else begin
            decided <= deciding;

            if (deciding && trial != 5'b00000)
                search_code <= (search_code & ~trial) | (keep ? trial : 5'b00000) | (trial >> 1);

            if (deciding && trial == 5'b00000)
                sel <= 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Outputs across both edges
    // ------------------------------------------------------------------------
    // Each gate below mixes rising-edge and falling-edge registers. At any clock
    // edge either one input moves, or all that move push the output the same
    // way, so the switch gates see no glitch. rst_n's fall is not such an
    // edge: started and search_code clear together, and code[3] (1 in the
    // nominal code, 0 in the first trial) may pulse once on gates, while both
    // integrators are being reset.
    assign rst1 = !open1 || (deciding && decided);
    assign rst2 = !open2 || (deciding && decided);
    assign code = started ? search_code : NOMINAL_CODE;

endmodule
