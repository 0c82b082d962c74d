`timescale 1ns / 1ns

module sequencer (
    input  logic PD,
    input  logic BRDY,
    input  logic PH1,
    output logic HOLD,
    output logic VALID
);

    logic       run;
    logic [1:0] hold_sync;

    // reset while powered down or while the bias is not ready
    assign run = BRDY & ~PD;

    // the release of reset is asynchronous to PH1, so it passes two stages
    always_ff @(posedge PH1 or negedge run)
        if (!run)
            hold_sync <= 2'b11;
        else
            hold_sync <= {hold_sync[0], 1'b0};

    assign HOLD = hold_sync[1];

    // PD gates VALID directly so that it falls ahead of the reset path
    assign VALID = ~(HOLD | PD);

endmodule
