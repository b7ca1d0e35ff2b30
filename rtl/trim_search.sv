// Trim search of the three IF-LNA gain codes.
//
// A test tone at the LO fundamental reaches the IF only through the paths' gain and phase errors.
// The search steps one coordinate at a time (coordinate descent): it moves a code up one step,
// keeps it while the measured IF amplitude falls and steps on, and tries the other direction when
// the first step up does not help. The coordinates are the three paths' codes and, fourth, all three
// codes together. A pass over the four that keeps no new code ends the search.
//
// The trim legs' steps differ from code to code, so a move of all three codes shifts the residual
// by the differences of three steps, finer than any one path's step. That move also scales the
// whole gain by about one step (3 to 5%). A move down lowers the amplitude by itself, so it is kept
// only where the amplitude falls by more than an eighth; a move up is kept on any fall. Every code change is followed by a wait of WAIT_CYCLES clocks before the next
// measurement is requested, because the LNA self-bias moves the path gain with a time constant of
// several microseconds after a step.
//
// Measurement handshake: meas_req rises once the wait is over and stays high until a clock edge
// that sees meas_valid, which also takes meas_amp. A measurement that does not come within
// TIMEOUT_CYCLES ends the search with error high and the best codes found so far applied.

module trim_search #(
    parameter int WAIT_CYCLES      = 5000,   // 100 us at 50 MHz, about 13 self-bias time constants
    parameter int TIMEOUT_CYCLES   = 50000,  // 1 ms for one measurement
    parameter int MAX_MEASUREMENTS = 63      // about 6.5 ms of search at most
) (
    input  logic        clk,         // 50 MHz
    input  logic        rst_n,       // asynchronous, active low
    input  logic        start,       // a high level in idle starts a search
    output logic        meas_req,
    input  logic        meas_valid,
    input  logic [15:0] meas_amp,    // IF amplitude of the test tone, linear
    output logic [2:0]  trim_a,
    output logic [2:0]  trim_b,
    output logic [2:0]  trim_c,
    output logic        busy,
    output logic        done,        // high from the end of a search until the next start
    output logic        error        // the last search ended on a measurement that never came
);

    localparam int MID_CODE = 4;
    localparam int COUNT_BITS = $clog2(WAIT_CYCLES > TIMEOUT_CYCLES ? WAIT_CYCLES : TIMEOUT_CYCLES) + 1;
    localparam int MEAS_BITS = $clog2(MAX_MEASUREMENTS + 1);
    // the fourth coordinate moves every path
    localparam logic [1:0] ALL = 2'd3;

    localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, MEASURE = 2'd2, DECIDE = 2'd3;

    logic [1:0]            state;
    logic [COUNT_BITS-1:0] count;        // clocks since the last code change, or since the request
    logic [MEAS_BITS-1:0]  measurements;
    logic [2:0][2:0]       code;         // codes applied to paths c, b, a
    logic [2:0][2:0]       kept;         // best codes so far; code differs from kept in the trial coordinate only
    logic [15:0]           best;         // amplitude at the kept codes
    logic [15:0]           amp;
    logic [1:0]            axis;         // coordinate under trial: path a, b, c or ALL
    logic                  up;           // direction of the trial
    logic                  moved;        // the trial coordinate has kept a step in this direction
    logic                  changed;      // a code was kept in this pass
    logic                  first;        // the next measurement is the reference at the start codes

    assign trim_a = code[0];
    assign trim_b = code[1];
    assign trim_c = code[2];
    assign busy = state != IDLE;

    // whether a coordinate can take a step from the given codes
    function automatic logic can_step(input logic [2:0][2:0] from, input logic [1:0] along, input logic rising);
        logic [2:0] limit;
        limit = rising ? 3'd7 : 3'd0;
        if (along == ALL)
            return from[0] != limit && from[1] != limit && from[2] != limit;
        return from[along] != limit;
    endfunction

    function automatic logic [2:0][2:0] step(input logic [2:0][2:0] from, input logic [1:0] along,
                                             input logic rising);
        logic [2:0][2:0] to;
        to = from;
        for (int k = 0; k < 3; k++)
            if (along == ALL || along == 2'(k))
                to[k] = rising ? from[k] + 3'd1 : from[k] - 3'd1;
        return to;
    endfunction

    // first trial of a coordinate: up where it can, else down, else stay
    function automatic logic first_up(input logic [2:0][2:0] from, input logic [1:0] along);
        return can_step(from, along, 1'b1);
    endfunction

    function automatic logic [2:0][2:0] first_trial(input logic [2:0][2:0] from, input logic [1:0] along);
        if (can_step(from, along, 1'b1))
            return step(from, along, 1'b1);
        if (can_step(from, along, 1'b0))
            return step(from, along, 1'b0);
        return from;
    endfunction

    // the decision on a trial's measurement
    logic            better, spent, last_axis, pass_changed;
    logic [1:0]      next;
    logic [2:0][2:0] settled;

    always_comb begin
        better       = axis == ALL && !up ? amp < best - (best >> 3) : amp < best;
        spent        = measurements == MEAS_BITS'(MAX_MEASUREMENTS);
        last_axis    = axis == ALL;
        pass_changed = changed | better;
        settled      = better ? code : kept;
        next         = axis + 2'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            count        <= '0;
            measurements <= '0;
            code         <= {3{3'(MID_CODE)}};
            kept         <= {3{3'(MID_CODE)}};
            best         <= '0;
            amp          <= '0;
            axis         <= 2'd0;
            up           <= 1'b1;
            moved        <= 1'b0;
            changed      <= 1'b0;
            first        <= 1'b0;
            meas_req     <= 1'b0;
            done         <= 1'b0;
            error        <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state        <= SETTLE;
                        count        <= '0;
                        measurements <= '0;
                        kept         <= code;
                        axis         <= 2'd0;
                        changed      <= 1'b0;
                        first        <= 1'b1;
                        done         <= 1'b0;
                        error        <= 1'b0;
                    end
                end

                SETTLE: begin
                    if (count >= COUNT_BITS'(WAIT_CYCLES - 1)) begin
                        state    <= MEASURE;
                        count    <= '0;
                        meas_req <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                MEASURE: begin
                    if (meas_valid) begin
                        state        <= DECIDE;
                        meas_req     <= 1'b0;
                        amp          <= meas_amp;
                        measurements <= measurements + 1'b1;
                    end else if (count >= COUNT_BITS'(TIMEOUT_CYCLES - 1)) begin
                        // give up, back at the best codes found so far
                        state    <= IDLE;
                        meas_req <= 1'b0;
                        code     <= kept;
                        done     <= 1'b1;
                        error    <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                DECIDE: begin
                    count <= '0;
                    state <= SETTLE;
                    if (first) begin
                        // the reference at the start codes, then path a's first trial
                        first <= 1'b0;
                        best  <= amp;
                        up    <= first_up(code, 2'd0);
                        moved <= 1'b0;
                        code  <= first_trial(code, 2'd0);
                    end else if (better && can_step(code, axis, up) && !spent) begin
                        // keep the step and take another in the same direction
                        best    <= amp;
                        kept    <= code;
                        moved   <= 1'b1;
                        changed <= 1'b1;
                        code    <= step(code, axis, up);
                    end else if (!better && up && !moved && can_step(kept, axis, 1'b0) && !spent) begin
                        // the first step up did not help: try one down from the kept codes
                        up   <= 1'b0;
                        code <= step(kept, axis, 1'b0);
                    end else begin
                        // this coordinate is done
                        if (better)
                            best <= amp;
                        kept <= settled;
                        if (spent || (last_axis && !pass_changed)) begin
                            code  <= settled;
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            axis    <= next;
                            changed <= last_axis ? 1'b0 : pass_changed;
                            up      <= first_up(settled, next);
                            moved   <= 1'b0;
                            code    <= first_trial(settled, next);
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
