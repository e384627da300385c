// Tuner reset test

`timescale 1ns / 1ps

module tuner_reset_tb;

    localparam int CASES = 3;
    localparam int APPLY_NS = 10;
    localparam int RELEASE_NS = 100;
    localparam int FIRST_EDGE_NS = 250;
    localparam int SECOND_EDGE_NS = 500;
    localparam int PRINTED_UNKNOWNS = 40;

    function automatic string case_name(input int c);
        case (c)
            0: return "clock low at release";
            1: return "clock high at release";
            default: return "done pulses in and after reset";
        endcase
    endfunction

    // One tuner a case
    // Each starts from Icarus's power-up state, every flop unknown.
    logic       clk[CASES];
    logic       rst_n[CASES];
    logic       done[CASES];
    logic       dec;
    logic [1:0] mode;
    logic [4:0] code_in;
    logic [4:0] code[CASES];
    logic [4:0] code_out[CASES];
    logic       track_a[CASES];
    logic       track_b[CASES];
    logic       latch[CASES];

    for (genvar c = 0; c < CASES; c++) begin : tuners
        tuner dut (
            .clk      (clk[c]),
            .rst_n    (rst_n[c]),
            .dec      (dec),
            .done     (done[c]),
            .mode     (mode),
            .code_in  (code_in),
            .code     (code[c]),
            .code_out (code_out[c]),
            .track_a  (track_a[c]),
            .track_b  (track_b[c]),
            .latch    (latch[c])
        );
    end

    // Inputs
    // Every input is unknown for the first nanosecond, as at power-up, and
    // reset is applied after time zero so that its edge is seen.
    initial begin
        #1;
        dec = 1'b0;
        mode = 2'b00;
        code_in = 5'd5;
        for (int c = 0; c < CASES; c++) begin
            rst_n[c] = 1'b1;
            done[c] = 1'b0;
            clk[c] = c == 1;
        end

        #(APPLY_NS - 1);
        for (int c = 0; c < CASES; c++)
            rst_n[c] = 1'b0;

        #(RELEASE_NS - APPLY_NS);
        for (int c = 0; c < CASES; c++)
            rst_n[c] = 1'b1;
    end

    // Clocks
    // The high case falls at the first edge and is sampled on through the low
    // phase after it, where its flag alone sets latch and track_a.
    initial begin
        #(FIRST_EDGE_NS);
        clk[0] = 1'b1;
        clk[1] = 1'b0;
        clk[2] = 1'b1;
        #(SECOND_EDGE_NS - FIRST_EDGE_NS);
        clk[1] = 1'b1;
    end

    // Done pulses of the third case
    initial begin
        #50 done[2] = 1'b1;
        #10 done[2] = 1'b0;
        #90 done[2] = 1'b1;
        #10 done[2] = 1'b0;
    end

    // Sample every output bit
    // Samples sit half way between edges, from reset's edge to the first
    // clock edge, and on to the second for the high case.
    int samples = 0;
    int unknowns = 0;
    bit seen[CASES][13];

    function automatic string output_name(input int bit_index);
        case (bit_index)
            0: return "latch";
            1: return "track_b";
            2: return "track_a";
            3, 4, 5, 6, 7: return $sformatf("code_out[%0d]", bit_index - 3);
            default: return $sformatf("code[%0d]", bit_index - 8);
        endcase
    endfunction

    task automatic sample(input int c);
        logic [12:0] outputs;

        outputs = {code[c], code_out[c], track_a[c], track_b[c], latch[c]};
        samples++;
        for (int bit_index = 0; bit_index < 13; bit_index++) begin
            if ($isunknown(outputs[bit_index]) && !seen[c][bit_index]) begin
                seen[c][bit_index] = 1'b1;
                unknowns++;
                if (unknowns <= PRINTED_UNKNOWNS)
                    $display("UNKNOWN at %0.1f ns, %s: %s is %b",
                             $realtime, case_name(c), output_name(bit_index), outputs[bit_index]);
            end
        end
    endtask

    initial begin
        #(APPLY_NS + 0.5);
        while ($realtime < FIRST_EDGE_NS) begin
            for (int c = 0; c < CASES; c++)
                sample(c);
            #1;
        end
        $display("first clock edge at %0d ns, %0d samples", FIRST_EDGE_NS, samples);
        while ($realtime < SECOND_EDGE_NS) begin
            sample(1);
            #1;
        end
        $display("second clock edge at %0d ns, %0d samples", SECOND_EDGE_NS, samples);
        $display("reset test: %0d unknown outputs in %0d samples", unknowns, samples);
        $finish;
    end

endmodule
