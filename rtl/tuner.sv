// Tuner search logic

module tuner (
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

    // Decision of the last half cycle
    // A fall reverses the direction; a step past either end counts as a fall.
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

    // Step enable
    // Run mode steps on every clock. The slow step of review case P3 will drive
    // this low on the clocks that it skips.
    logic advance;

    assign advance = 1'b1;

    // Modes
    localparam logic [1:0] RUN = 2'b00;
    localparam logic [1:0] LOAD = 2'b01;
    localparam logic [1:0] FREEZE = 2'b10;
    localparam logic [1:0] STEP = 2'b11;

    // Step once a clock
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

    // Comparator handshake
    // The clock level clears the flag, so A stops tracking as the clock rises.
    // Reset shares that clear, so the flag is known before the first clock edge.
    logic clear;

    assign clear = clk || !rst_n;

    always_ff @(posedge done or posedge clear) begin
        if (clear)
            decided <= 1'b0;
        else
            decided <= 1'b1;
    end

    // Phases
    assign track_b  = clk && rst_n;
    assign latch    = !clk && !decided && rst_n;
    assign track_a  = decided || !rst_n;
    assign code_out = code;

endmodule
