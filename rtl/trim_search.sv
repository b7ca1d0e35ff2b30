// Coordinate descent of the three LNA trim codes on the IF amplitude of a test tone at the LO
// fundamental. The coordinates are each path's code and all three codes together. A coordinate
// steps on while the amplitude falls and tries down when its first step up does not help, and a
// pass over the four that keeps nothing ends the search.
//
// The legs' steps differ from code to code, so a move of all three codes shifts the residual by
// less than one path's step. It also scales the gain by about a step: downwards that lowers the
// amplitude by itself, so a move down is kept only where the amplitude falls by more than an eighth,
// while upwards it raises the amplitude, so any fall there is a smaller residual.
//
// Each code step up raises the LNA current, so no step up may take the codes' sum over MAX_SUM.
//
// Below FLOOR the detector's noise, not the residual, decides each step, so such a reading ends the
// search. The LNA self-bias moves the gain for several microseconds after a code change, hence the
// wait before every measurement. A measurement that never comes ends the search with error set and
// the best codes so far applied. meas_req stays high until a clock edge sees meas_valid.

module trim_search #(
    parameter int WAIT_CYCLES      = 5000,   // 100 us at 50 MHz, about 13 self-bias time constants
    parameter int TIMEOUT_CYCLES   = 50000,  // 1 ms for one measurement
    parameter int MAX_MEASUREMENTS = 63,     // about 6.5 ms of search at most
    parameter int FLOOR            = 256,    // 60 dB of rejection at the bench's scale, seven times its noise
    parameter int MAX_SUM          = 16      // codes' sum: about 0.2 mW over mid-code at tt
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
        logic [4:0] sum;
        limit = rising ? 3'd7 : 3'd0;
        sum = 5'(from[0]) + 5'(from[1]) + 5'(from[2]) + (!rising ? 5'd0 : along == ALL ? 5'd3 : 5'd1);
        if (rising && sum > 5'(MAX_SUM))
            return 1'b0;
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
    logic            better, quiet, spent, last_axis, pass_changed;
    logic [1:0]      next;
    logic [2:0][2:0] settled;

    always_comb begin
        better       = axis == ALL && !up ? amp < best - (best >> 3) : amp < best;
        quiet        = amp < 16'(FLOOR);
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
                        if (quiet) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            code <= first_trial(code, 2'd0);
                        end
                    end else if (better && can_step(code, axis, up) && !spent && !quiet) begin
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
                        if (spent || quiet || (last_axis && !pass_changed)) begin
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
