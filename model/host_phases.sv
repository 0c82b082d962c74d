`timescale 1ns / 1ps

module host_phases #(
    parameter realtime START = 0.0
) (
    output logic PH1,
    output logic PH2
);

    // 200 kS/s, ph1 from 0 to 2.2 us and ph2 from 2.3 to 4.9 us of each period
    initial begin
        PH1 = 1'b0;
        PH2 = 1'b0;
        #(START);
        forever begin
            PH1 = 1'b1;
            #2200 PH1 = 1'b0;
            #100 PH2 = 1'b1;
            #2600 PH2 = 1'b0;
            #100;
        end
    end

endmodule
