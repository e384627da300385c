// Tuner search logic

module tuner #(
    // Clocks a slow step, one or more
    parameter int SLOW_STEP_CLOCKS = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       done,
    input  logic [1:0] mode,
    input  logic [4:0] code_in,
    output logic [4:0] code,
    output logic [4:0] code_out,
    output logic       track_a,
    output logic       track_b,
    output logic       latch
);

    logic up;
    logic primed;
    logic decided;

    // Slow step state
    // reversals counts successive falls up to REVERSALS, which is the slow step.
    // elapsed counts the clocks since the slow step's last step.
    localparam int REVERSALS = 4;
    localparam int LAST_CLOCK = SLOW_STEP_CLOCKS - 1;
    localparam int ELAPSED_BITS = SLOW_STEP_CLOCKS > 1 ? $clog2(SLOW_STEP_CLOCKS) : 1;

    logic [2:0]              reversals;
    logic [ELAPSED_BITS-1:0] elapsed;

    // Decision of the last half cycle
    // A fall reverses the direction, and so does a step past either end.
    logic       keep;
    logic       up_next;
    logic [4:0] code_next;

    always_comb begin
        keep    = !primed || dec;
        up_next = keep ? up : !up;
        if (up_next && code == 5'd31)
            up_next = 1'b0;
        else if (!up_next && code == 5'd0)
            up_next = 1'b1;
        code_next = up_next ? code + 5'd1 : code - 5'd1;
    end

    // Reversal count
    // A fall counts; a rise, and a step with no decision behind it, clear the
    // count. A turn at a bank end after a rise is no fall, so the dither at a
    // bank end stays at one step a clock.
    logic       fall;
    logic [2:0] reversals_next;

    always_comb begin
        fall = primed && !dec;
        if (!fall)
            reversals_next = 3'd0;
        else if (reversals == 3'(REVERSALS))
            reversals_next = reversals;
        else
            reversals_next = reversals + 3'd1;
    end

    // Step enable
    // The slow step takes one step every SLOW_STEP_CLOCKS clocks and holds B
    // over all of them but the last low phase.
    logic slow;
    logic advance;
    logic holding;

    assign slow    = reversals == 3'(REVERSALS);
    assign advance = !slow || elapsed == ELAPSED_BITS'(LAST_CLOCK);
    assign holding = slow && elapsed != ELAPSED_BITS'(LAST_CLOCK);

    // Modes
    localparam logic [1:0] RUN = 2'b00;
    localparam logic [1:0] LOAD = 2'b01;
    localparam logic [1:0] FREEZE = 2'b10;
    localparam logic [1:0] STEP = 2'b11;

    // Step on each enabled clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code   <= 5'd16;
            up     <= 1'b1;
            primed <= 1'b0;
        end else begin
            case (mode)
                RUN: if (advance) begin
                    code   <= code_next;
                    up     <= up_next;
                    primed <= 1'b1;
                end
                LOAD: begin
                    code   <= code_in;
                    up     <= 1'b1;
                    primed <= 1'b0;
                end
                FREEZE: primed <= 1'b0;
                STEP: begin
                    code   <= code + 5'd1;
                    primed <= 1'b0;
                end
            endcase
        end
    end

    // Slow step count
    // Every mode but run leaves the slow step.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reversals <= 3'd0;
            elapsed   <= '0;
        end else if (mode != RUN) begin
            reversals <= 3'd0;
            elapsed   <= '0;
        end else if (advance) begin
            reversals <= reversals_next;
            elapsed   <= '0;
        end else begin
            elapsed <= elapsed + 1'b1;
        end
    end

    // Comparator handshake
    // The clock level clears the flag, so A stops tracking as the clock rises.
    // Reset shares that clear, so the flag is known before the first clock edge.
    // The slow step's hold shares it too, so no stray done lets A track while
    // B still does.
    logic clear;

    assign clear = clk || holding || !rst_n;

    always_ff @(posedge done or posedge clear) begin
        if (clear)
            decided <= 1'b0;
        else
            decided <= 1'b1;
    end

    // Phases
    // holding changes only as clk rises or in reset, so clk and rst_n mask its
    // glitches.
    assign track_b  = (clk || holding) && rst_n;
    assign latch    = !clk && !holding && !decided && rst_n;
    assign track_a  = decided || !rst_n;
    assign code_out = code;

endmodule
