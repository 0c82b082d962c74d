`timescale 1ns / 1ps

module transfer_tb;

    logic PD = 1'b1;
    logic PH1;
    logic PH2;
    real  VDD;
    real  DCAP = 0.0;
    real  VOUT;
    logic BRDY;
    logic HOLD;
    logic VALID;

    stelric_model u_model (.*);

    host_phases u_phases (.PH1(PH1), .PH2(PH2));

    real step_ff;
    real full_scale_ff;
    real capacitance_ff;
    int  periods;

    initial begin
        if (!$value$plusargs("vdd=%f", VDD))
            $fatal(1, "no +vdd");
        if (!$value$plusargs("step_ff=%f", step_ff))
            step_ff = 25.0;
        if (!$value$plusargs("full_scale_ff=%f", full_scale_ff))
            full_scale_ff = 250.0;

        #1000 PD = 1'b0;

        periods = 0;
        while (!VALID) begin
            @(posedge PH1);
            if (++periods > 20)
                $fatal(1, "no valid sample within 20 periods of power-up");
        end

        // each point is set in ph1 and read at the sampling edge that follows
        for (capacitance_ff = -full_scale_ff; capacitance_ff <= full_scale_ff + step_ff / 2;
             capacitance_ff += step_ff) begin
            DCAP = capacitance_ff * 1e-15;
            @(negedge PH2);
            #1;
            if (!VALID)
                $fatal(1, "sample at %g fF not flagged valid", capacitance_ff);
            $display("sample %.3f %.9e", capacitance_ff, VOUT);
            @(posedge PH1);
        end
        $finish;
    end

endmodule
