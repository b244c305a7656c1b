// Trim code search

module trim_search #(
    parameter int PULSES = 32,
    parameter int PERIOD = 200
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       hit,
    output logic       test_pulse,
    output logic [5:0] trim,
    output logic       busy,
    output logic       done
);

    localparam int BITS = 6;
    localparam logic [BITS-1:0] MID_CODE = 6'd32;
    localparam int PHASE_WIDTH = $clog2(PERIOD);
    localparam int SLOT_WIDTH = $clog2(PULSES + 1);
    localparam int HITS_WIDTH = $clog2(PULSES + 1);

    // The flag is read once a period, late enough for the slowest HIT and
    // the synchronizer, and then held clear until just after the next test
    // pulse, so that a late HIT never counts for the following pulse.
    localparam int WINDOW_CLOSE = PERIOD - 4;

    // Reset synchronizer
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // HIT flag, set asynchronously
    logic hit_flag;
    logic flag_clear;

    always_ff @(posedge hit or posedge flag_clear)
        if (flag_clear) hit_flag <= 1'b0;
        else            hit_flag <= 1'b1;

    // Flag synchronizer
    logic [1:0] flag_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) flag_sync <= 2'b00;
        else          flag_sync <= {flag_sync[0], hit_flag};

    // Search state
    logic [PHASE_WIDTH-1:0] phase;
    logic [SLOT_WIDTH-1:0]  slot;
    logic [HITS_WIDTH-1:0]  hits;
    logic [2:0]             bit_index;

    wire period_end = phase == PHASE_WIDTH'(PERIOD - 1);
    wire step_end   = period_end && slot == SLOT_WIDTH'(PULSES);
    wire keep       = 2 * hits > PULSES;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim       <= MID_CODE;
            busy       <= 1'b0;
            done       <= 1'b0;
            test_pulse <= 1'b0;
            flag_clear <= 1'b1;
            phase      <= '0;
            slot       <= '0;
            hits       <= '0;
            bit_index  <= 3'(BITS - 1);
        end else if (!busy) begin
            test_pulse <= 1'b0;
            flag_clear <= 1'b1;

            // Start at mid-code
            if (start) begin
                trim       <= MID_CODE;
                busy       <= 1'b1;
                done       <= 1'b0;
                phase      <= '0;
                slot       <= '0;
                hits       <= '0;
                bit_index  <= 3'(BITS - 1);
            end
        end else begin
            phase      <= period_end ? '0 : phase + 1'b1;
            flag_clear <= phase >= PHASE_WIDTH'(WINDOW_CLOSE);

            // Pulse in every slot but the first, which lets the DAC settle
            if (period_end) begin
                slot       <= slot + 1'b1;
                test_pulse <= !step_end;
            end else begin
                test_pulse <= slot != 0 && phase < PHASE_WIDTH'(PERIOD / 2 - 1);
            end

            // Count one hit per test pulse
            if (phase == PHASE_WIDTH'(WINDOW_CLOSE) && slot != 0 && flag_sync[1])
                hits <= hits + 1'b1;

            // Decide the bit and move to the next one
            if (step_end) begin
                hits <= '0;
                slot <= '0;
                if (!keep)
                    trim[bit_index] <= 1'b0;
                if (bit_index == 0) begin
                    busy       <= 1'b0;
                    done       <= 1'b1;
                    test_pulse <= 1'b0;
                end else begin
                    trim[bit_index - 1] <= 1'b1;
                    bit_index <= bit_index - 1'b1;
                end
            end
        end
    end

endmodule
