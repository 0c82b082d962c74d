`timescale 1ns / 1ps

module stelric_model (
    input  logic PD,
    input  logic PH1,
    input  logic PH2,
    input  real  VDD,
    input  real  DCAP,
    output real  VOUT,
    output logic BRDY,
    output logic HOLD,
    output logic VALID
);

    localparam int LEVELS = 64;

    // parameters of the corner, from the block runs
    real vex;
    real cf;
    real beta;
    real tau;
    real offset;
    real brdy_delay;
    real brdy_trip;
    real bias_settle;
    real level[LEVELS];
    real gain[LEVELS];
    int  points;

    string path;
    logic  loaded = 1'b0;
    initial begin
        int    file;
        int    count;
        logic [8*16-1:0] name;
        real   first;
        real   second;
        int    seen;

        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "no +model_parameters file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        points = 0;
        seen = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f %f\n", name, first, second);
            if (count == 3 && name == "gain") begin
                if (points == LEVELS)
                    $fatal(1, "more than %0d gain levels in %s", LEVELS, path);
                level[points] = first;
                gain[points] = second;
                points++;
            end else if (count == 2) begin
                case (name)
                    "vex":         vex = first;
                    "cf":          cf = first;
                    "beta":        beta = first;
                    "tau":         tau = first;
                    "offset":      offset = first;
                    "brdy_delay":  brdy_delay = first;
                    "brdy_trip":   brdy_trip = first;
                    "bias_settle": bias_settle = first;
                    default:       $fatal(1, "unknown parameter %0s in %s", name, path);
                endcase
                seen++;
            end else if (count > 0) begin
                $fatal(1, "unreadable line at %0s in %s", name, path);
            end
        end
        $fclose(file);
        if (seen != 8)
            $fatal(1, "%s holds %0d parameters besides the gain levels, not 8", path, seen);
        if (points < 2)
            $fatal(1, "fewer than two gain levels in %s", path);
        for (int index = 1; index < points; index++)
            if (level[index] <= level[index - 1])
                $fatal(1, "gain levels do not rise in %s", path);
        loaded = 1'b1;
    end

    // dc gain of the ota at a differential output level, linear between the levels of the block run
    function automatic real gain_at(input real output_level);
        int index;
        if (output_level <= level[0])
            return gain[0];
        for (index = 1; index < points; index++)
            if (output_level <= level[index])
                return gain[index - 1] + (gain[index] - gain[index - 1])
                       * (output_level - level[index - 1]) / (level[index] - level[index - 1]);
        return gain[points - 1];
    endfunction

    // charge transfer: vout (1 + 1 / (A(vout) beta)) = 2 dC vex / cf
    function automatic real settled(input real capacitance);
        real ideal;
        real result;
        int  step;
        ideal = 2.0 * capacitance * vex / cf;
        result = ideal;
        for (step = 0; step < 30; step++)
            result = ideal / (1.0 + 1.0 / (gain_at(result) * beta));
        return result + offset;
    endfunction

    // bias ready after its start-up delay, while the supply is above the detector's trip
    // every edge of pd renews the wake count, so a start-up still pending from an earlier fall lapses
    int      wake = 0;
    int      arrived = -1;
    realtime released_at = 0;

    always @(PD or posedge loaded) begin
        wake = wake + 1;
        if (loaded && PD === 1'b0) begin
            released_at = $realtime;
            arrived <= #(brdy_delay * 1e9) wake;
        end
    end

    assign BRDY = arrived == wake && PD === 1'b0 && VDD >= brdy_trip;

    sequencer u_sequencer (
        .PD   (PD),
        .BRDY (BRDY),
        .PH1  (PH1),
        .HOLD (HOLD),
        .VALID(VALID)
    );

    // bias lines start from zero at the fall of pd and are within 0.1% after bias_settle, as a first-order lag
    function automatic real bias_error();
        return $exp(-($realtime - released_at) * 1e-9 / bias_settle * $ln(1000.0));
    endfunction

    // one sample a period, taken at the falling edge of ph2 with first-order settling from its rise
    realtime transfer_start;
    initial VOUT = 0.0;

    always @(posedge PH2)
        transfer_start = $realtime;

    always @(negedge PH2) begin
        if (PD || HOLD)
            VOUT = 0.0;
        else
            VOUT = settled(DCAP) * (1.0 - $exp(-($realtime - transfer_start) * 1e-9 / tau)) * (1.0 - bias_error());
    end

    always @(posedge PD)
        VOUT = 0.0;

endmodule
