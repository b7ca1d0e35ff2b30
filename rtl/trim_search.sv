// Trim search of the three IF-LNA gain codes.
//
// A test tone at the LO fundamental reaches the IF only through the paths' gain and phase errors.
// The search steps one path's code at a time (coordinate descent): it moves the code up one step,
// keeps it while the measured IF amplitude falls and steps on, and tries the other direction when
// the first step up does not help. A pass over the three paths that keeps no new code ends the
// search. Every code change is followed by a wait of WAIT_CYCLES clocks before the next
// measurement is requested, because the LNA self-bias moves the path gain with a time constant of
// several microseconds after a step.
//
// Measurement handshake: meas_req rises once the wait is over and stays high until a clock edge
// that sees meas_valid, which also takes meas_amp. A measurement that does not come within
// TIMEOUT_CYCLES ends the search with error high and the best codes found so far applied.

module trim_search #(
    parameter int WAIT_CYCLES      = 5000,   // 100 us at 50 MHz, about 20 self-bias time constants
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

    localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, MEASURE = 2'd2, DECIDE = 2'd3;

    logic [1:0]            state;
    logic [COUNT_BITS-1:0] count;        // clocks since the last code change, or since the request
    logic [MEAS_BITS-1:0]  measurements;
    logic [2:0][2:0]       code;         // codes applied to paths c, b, a
    logic [2:0][2:0]       kept;         // best codes so far; code differs from kept in the trial path only
    logic [15:0]           best;         // amplitude at the kept codes
    logic [15:0]           amp;
    logic [1:0]            path;         // path under trial, 0 to 2
    logic                  up;           // direction of the trial
    logic                  moved;        // the trial path has kept a step in this direction
    logic                  changed;      // a code was kept in this pass
    logic                  first;        // the next measurement is the reference at the start codes

    assign trim_a = code[0];
    assign trim_b = code[1];
    assign trim_c = code[2];
    assign busy = state != IDLE;

    // the decision on a trial's measurement
    logic            better, at_end, spent, last_path, pass_changed;
    logic [2:0]      trial;
    logic [1:0]      next;
    logic [2:0][2:0] settled, next_codes;

    always_comb begin
        trial        = code[path];
        better       = amp < best;
        at_end       = up ? trial == 3'd7 : trial == 3'd0;
        spent        = measurements == MEAS_BITS'(MAX_MEASUREMENTS);
        last_path    = path == 2'd2;
        pass_changed = changed | better;
        // the trial path keeps its code if it helped, else goes back
        settled       = kept;
        settled[path] = better ? trial : kept[path];
        // next path's first trial: up unless its code is at the top
        next          = last_path ? 2'd0 : path + 2'd1;
        next_codes    = settled;
        next_codes[next] = settled[next] == 3'd7 ? 3'd6 : settled[next] + 3'd1;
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
            path         <= 2'd0;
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
                        path         <= 2'd0;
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
                        up    <= code[0] != 3'd7;
                        moved <= 1'b0;
                        code  <= code[0] == 3'd7 ? {code[2], code[1], 3'd6} : {code[2], code[1], code[0] + 3'd1};
                    end else if (better && !at_end && !spent) begin
                        // keep the step and take another in the same direction
                        best       <= amp;
                        kept[path] <= trial;
                        moved      <= 1'b1;
                        changed    <= 1'b1;
                        code[path] <= up ? trial + 3'd1 : trial - 3'd1;
                    end else if (!better && up && !moved && kept[path] != 3'd0 && !spent) begin
                        // the first step up did not help: try one down from the kept code
                        up         <= 1'b0;
                        code[path] <= kept[path] - 3'd1;
                    end else begin
                        // this path is done
                        if (better)
                            best <= amp;
                        kept <= settled;
                        if (spent || (last_path && !pass_changed)) begin
                            code  <= settled;
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            path    <= next;
                            changed <= last_path ? 1'b0 : pass_changed;
                            up      <= settled[next] != 3'd7;
                            moved   <= 1'b0;
                            code    <= next_codes;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
