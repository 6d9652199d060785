// Start-up search for the tuning code against the 32 MHz crystal clock.
// A successive approximation over the six code bits is followed by a comparison of its result with the codes on
// either side, and every trial counts crystal cycles over a fixed number of periods of the tune-mode oscillation.
// Each code change is followed by a settling wait before the count, because ITUNE dips and overshoots for up to
// 2 us after a step. The code nearest the target is held, and found tells whether it lies within the 3% window.

module nt_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       osc,
    output logic [5:0] code,
    output logic       done,
    output logic       found
);

    // 64 periods of a 1 MHz oscillation are 2048 crystal cycles, so one count is 0.05%, far inside the 3% window
    localparam int PERIODS = 64;
    localparam int CLOCK_MHZ = 32;

    // Calibration K = fc / f_osc at the 1 MHz code, in parts per million, from the osc benches on transistors
    // (0.9962 to 1.0043 over the corners at -40, 27 and 85 C, 0.9915 to 1.0091 over mismatch at tt). The bench
    // scripts read K from this line.
    localparam int K_PPM = 1000200;

    // Target count of PERIODS periods of f_osc = 1 MHz / K, rounded. The product is taken in 64 bits, because it
    // leaves the range of an int above K = 1.048.
    localparam longint TARGET_SCALED = longint'(PERIODS) * CLOCK_MHZ * K_PPM;
    localparam int TARGET = int'((TARGET_SCALED + 64'd500000) / 64'd1000000);

    // 3% window on frequency, as counts
    localparam int WINDOW_LOW = (TARGET * 100 + 102) / 103;
    localparam int WINDOW_HIGH = (TARGET * 100) / 97;

    // ITUNE may take up to 2 us to settle within 1% after a step (0.28 us at fast in codestep), so every count
    // waits 3 us after its code change
    localparam int SETTLE = 96;

    // A count that reaches twice the target ends the trial, because code 0 never oscillates and low codes are slow
    localparam int COUNT_MAX = 2 * TARGET - 1;
    localparam int COUNT_BITS = $clog2(COUNT_MAX + 1);

    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        ARMING,
        COUNTING,
        DECIDING,
        FINISHED
    } state_t;

    state_t state;

    // osc synchroniser
    logic osc_meta, osc_sync, osc_last;
    wire osc_rise = osc_sync & ~osc_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_meta <= 1'b0;
            osc_sync <= 1'b0;
            osc_last <= 1'b0;
        end else begin
            osc_meta <= osc;
            osc_sync <= osc_meta;
            osc_last <= osc_sync;
        end
    end

    // search registers
    logic [5:0] approximation;
    logic [5:0] trial_bit;
    logic neighbours;
    logic [1:0] neighbour;
    logic [5:0] centre;
    logic [6:0] settle_timer;
    logic [6:0] periods;
    logic [COUNT_BITS-1:0] cycles;
    logic [5:0] best_code;
    logic [COUNT_BITS-1:0] best_count;
    logic [COUNT_BITS-1:0] best_error;
    logic counting;

    assign counting = (state == COUNTING);

    // distance of the last count from the target
    logic [COUNT_BITS-1:0] error;
    always_comb begin
        if (cycles >= COUNT_BITS'(TARGET))
            error = cycles - COUNT_BITS'(TARGET);
        else
            error = COUNT_BITS'(TARGET) - cycles;
    end

    // keep the trial bit while the oscillation is at or below the target
    logic [5:0] kept;
    assign kept = (cycles >= COUNT_BITS'(TARGET)) ? code : approximation;

    logic better;
    assign better = (error < best_error);

    logic [COUNT_BITS-1:0] final_count;
    assign final_count = better ? cycles : best_count;

    // next neighbour, skipping a code above 63
    logic [1:0] next_neighbour;
    logic next_valid;
    logic [5:0] next_code;
    always_comb begin
        next_neighbour = neighbour + 2'd1;
        next_valid = 1'b1;
        next_code = centre;
        if (next_neighbour == 2'd2) begin
            next_valid = (centre != 6'd63);
            next_code = centre + 6'd1;
        end else if (next_neighbour != 2'd1) begin
            next_valid = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            code <= 6'd32;
            done <= 1'b0;
            found <= 1'b0;
            approximation <= 6'd0;
            trial_bit <= 6'd0;
            neighbours <= 1'b0;
            neighbour <= 2'd0;
            centre <= 6'd0;
            settle_timer <= 7'd0;
            periods <= 7'd0;
            cycles <= '0;
            best_code <= 6'd0;
            best_count <= '0;
            best_error <= '1;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start) begin
                        done <= 1'b0;
                        found <= 1'b0;
                        approximation <= 6'd0;
                        trial_bit <= 6'b100000;
                        neighbours <= 1'b0;
                        best_error <= '1;
                        code <= 6'b100000;
                        settle_timer <= 7'd0;
                        state <= SETTLING;
                    end
                end

                SETTLING: begin
                    settle_timer <= settle_timer + 7'd1;
                    if (settle_timer == 7'(SETTLE - 1)) begin
                        cycles <= '0;
                        state <= ARMING;
                    end
                end

                // the first rising edge opens the count window
                ARMING: begin
                    if (osc_rise) begin
                        cycles <= '0;
                        periods <= 7'd0;
                        state <= COUNTING;
                    end else if (cycles == COUNT_BITS'(COUNT_MAX)) begin
                        state <= DECIDING;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end

                COUNTING: begin
                    if (cycles == COUNT_BITS'(COUNT_MAX)) begin
                        state <= DECIDING;
                    end else begin
                        cycles <= cycles + 1'b1;
                        if (osc_rise) begin
                            periods <= periods + 7'd1;
                            if (periods == 7'(PERIODS - 1))
                                state <= DECIDING;
                        end
                    end
                end

                DECIDING: begin
                    settle_timer <= 7'd0;
                    state <= SETTLING;
                    if (!neighbours) begin
                        // successive approximation
                        approximation <= kept;
                        trial_bit <= trial_bit >> 1;
                        if (trial_bit == 6'b000001) begin
                            neighbours <= 1'b1;
                            centre <= kept;
                            neighbour <= (kept == 6'd0) ? 2'd1 : 2'd0;
                            code <= (kept == 6'd0) ? kept : kept - 6'd1;
                        end else begin
                            code <= kept | (trial_bit >> 1);
                        end
                    end else begin
                        // neighbours of the approximation
                        if (better) begin
                            best_error <= error;
                            best_code <= code;
                            best_count <= cycles;
                        end
                        neighbour <= next_neighbour;
                        if (next_valid) begin
                            code <= next_code;
                        end else begin
                            code <= better ? code : best_code;
                            found <= (final_count >= COUNT_BITS'(WINDOW_LOW)) &&
                                     (final_count <= COUNT_BITS'(WINDOW_HIGH));
                            done <= 1'b1;
                            state <= FINISHED;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
