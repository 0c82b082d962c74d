`timescale 1ns / 1ps

module reset_tb;

    localparam int      STEPS = 20000;
    localparam int      LEAST_RELEASES = 50;
    localparam realtime SETTLE = 2.0;

    // inputs stay unknown until after time zero, as at power-up
    logic PD;
    logic BRDY;
    logic PH1;
    wire  HOLD;
    wire  VALID;

    sequencer u_sequencer (
        .PD   (PD),
        .BRDY (BRDY),
        .PH1  (PH1),
        .HOLD (HOLD),
        .VALID(VALID)
    );

    string view;
    string reset_by;
    int    unknown_outputs = 0;
    bit    armed = 1'b0;
    bit    done = 1'b0;
    int    seed = 5;
    int    index;
    int    choice;
    int    ph1_edges = 0;
    int    valid_rises = 0;
    int    hold_rises = 0;

    task automatic watch(input string moment);
        if (armed && ^{HOLD, VALID} === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.3f ns in the %s view, %s: HOLD = %b, VALID = %b",
                     $realtime, view, moment, HOLD, VALID);
        end
    endtask

    always @(HOLD, VALID)
        watch("output change");

    always @(PH1) begin
        watch("PH1 edge");
        if (PH1 === 1'b1)
            ph1_edges++;
    end

    always @(posedge VALID)
        if (armed)
            valid_rises++;

    always @(posedge HOLD)
        if (armed)
            hold_rises++;

    initial begin
        if (!$value$plusargs("view=%s", view))
            view = "rtl";
        if (!$value$plusargs("reset_by=%s", reset_by))
            reset_by = "brdy";
        if (reset_by != "brdy" && reset_by != "pd")
            $fatal(1, "+reset_by=%s, expected brdy or pd", reset_by);

        // reset after time zero, the other inputs still unknown
        #10;
        if (reset_by == "pd")
            PD = 1'b1;
        else
            BRDY = 1'b0;

        // a kit-cell flop takes its unit delay, 1 ns, to set
        #(SETTLE);
        armed = 1'b1;
        watch("reset applied");

        #40;
        if (reset_by == "pd")
            BRDY = 1'b0;
        else
            PD = 1'b0;
        #10 PH1 = 1'b0;

        // fixed-seed sequence, with the occasional change in the same time step
        for (index = 0; index < STEPS; index++) begin
            #($dist_uniform(seed, 0, 700));
            choice = $dist_uniform(seed, 0, 19);
            if (choice == 0)
                PD = ~PD;
            else if (choice <= 2)
                BRDY = ~BRDY;
            else
                PH1 = ~PH1;
        end
        #100;
        watch("end of sequence");

        $display("%s view, reset by %s: %0d PH1 edges, %0d releases to VALID, %0d resets of HOLD",
                 view, reset_by, ph1_edges, valid_rises, hold_rises);
        if (valid_rises < LEAST_RELEASES || hold_rises < LEAST_RELEASES)
            $fatal(1, "too few releases and resets to judge the reset");
        done = 1'b1;
        $finish;
    end

    final begin
        $display("unknown_outputs = %0d", unknown_outputs);
        if (!done)
            $fatal(1, "reset test did not finish");
    end

endmodule
