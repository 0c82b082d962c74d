`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime PERIOD = 5000.0;
    localparam realtime SAMPLE_PHASE = 4900.0;
    localparam realtime WAKE_LIMIT = 20000.0;
    localparam realtime STEP = 0.001;
    localparam realtime TIME_LIMIT = 5.0e6;
    localparam real     SETTLED_TOLERANCE = 1.0e-3;
    localparam real     SUPPLY = 1.8;

    // pd is left unknown until after time zero, as at power-up
    logic PD;
    logic PH1;
    logic PH2;
    real  VDD = 0.0;
    real  DCAP = 100.0e-15;
    real  VOUT;
    logic BRDY;
    logic HOLD;
    logic VALID;

    stelric_model u_model (.*);

    // the first ph1 edge comes one period after time zero, so that icarus sees it as an edge
    host_phases #(.START(PERIOD)) u_phases (.PH1(PH1), .PH2(PH2));

    // bookkeeping
    int      failures = 0;
    int      checks = 0;
    bit      done = 1'b0;
    int      flagged = 0;
    realtime worst_wake = 0.0;
    realtime worst_offset = 0.0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    function automatic realtime edge_after(input realtime moment);
        return ($floor(moment / PERIOD) + 1.0) * PERIOD;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic bit same_time(input realtime first, input realtime second);
        return first - second < 2.5 * STEP && second - first < 2.5 * STEP;
    endfunction

    task automatic wait_until(input realtime moment);
        if (moment < $realtime)
            check(1'b0, $sformatf("stimulus planned for %0.3f ns, already past", moment));
        else
            #(moment - $realtime);
    endtask

    // event times
    realtime hold_fall = -1.0;
    realtime valid_rise = -1.0;
    realtime valid_fall = -1.0;
    realtime brdy_rise = -1.0;
    realtime pd_fall = -1.0;

    always @(negedge HOLD) hold_fall = $realtime;
    always @(posedge VALID) valid_rise = $realtime;
    always @(negedge VALID) valid_fall = $realtime;
    always @(posedge BRDY) brdy_rise = $realtime;

    // expected state
    wire seen_brdy = u_model.u_sequencer.BRDY;
    wire released = seen_brdy === 1'b1 && PD === 1'b0;
    int  counted = 0;
    bit  armed = 1'b0;

    always @(posedge PH1) begin
        armed = 1'b1;
        if (released)
            counted++;
    end

    always @(released)
        if (!released)
            counted = 0;

    function automatic string state_of();
        if (!released)
            return "in reset";
        if (counted == 1)
            return "after 1 PH1 edge since the release";
        return $sformatf("after %0d PH1 edges since the release", counted);
    endfunction

    // compared one step after every change, when the time step has settled
    logic expected_hold;
    logic expected_valid;

    always @(PD, seen_brdy, PH1, HOLD, VALID) begin
        #(STEP);
        if (armed) begin
            expected_hold = !(released && counted >= 2);
            expected_valid = !expected_hold && PD === 1'b0;
            check(HOLD === expected_hold,
                  $sformatf("HOLD = %b, expected %b %s", HOLD, expected_hold, state_of()));
            check(VALID === expected_valid,
                  $sformatf("VALID = %b, expected %b %s, PD = %b", VALID, expected_valid, state_of(), PD));
        end
    end

    // pd drives the nor that makes valid, so valid must be low before any flop output can change
    always @(posedge PD) begin
        #0;
        check(VALID === 1'b0, "VALID still high one delta after PD rose, behind the reset path");
    end

    // samples
    int  seed = 11;
    real reference;
    bit  awaiting = 1'b0;
    realtime first_flagged;

    always @(posedge PH1)
        DCAP = ($dist_uniform(seed, 0, 1) ? 1.0 : -1.0) * $dist_uniform(seed, 50, 250) * 1.0e-15;

    always @(negedge PH2) begin
        #(STEP);
        if (VALID === 1'b1) begin
            flagged++;
            if (awaiting) begin
                first_flagged = $realtime - STEP;
                awaiting = 1'b0;
            end
            reference = u_model.settled(DCAP);
            check(magnitude(VOUT - reference) <= SETTLED_TOLERANCE * magnitude(reference),
                  $sformatf("sample flagged valid reads %.6f V against %.6f V settled at %.0f fF",
                            VOUT, reference, DCAP * 1.0e15));
        end
    end

    // stimulus helpers
    task automatic raise_pd;
        bit      was_valid;
        realtime moment;
        was_valid = VALID === 1'b1;
        moment = $realtime;
        PD = 1'b1;
        #(STEP);
        if (was_valid)
            check(valid_fall == moment,
                  $sformatf("VALID fell %0.3f ns after PD rose, not in the same time step", valid_fall - moment));
    endtask

    task automatic lower_pd;
        PD = 1'b0;
        pd_fall = $realtime;
        awaiting = 1'b1;
    endtask

    // hold must fall, and valid rise, at the second ph1 edge after the brdy rise seen last
    task automatic expect_count(input string label);
        realtime release_time;
        realtime first;
        realtime second;
        release_time = brdy_rise;
        first = edge_after(release_time);
        second = first + PERIOD;
        wait_until(second + STEP);
        if (hold_fall > release_time && hold_fall < first + STEP)
            check(1'b0, $sformatf("%s: HOLD fell at %0.3f ns, one PH1 edge early", label, hold_fall));
        else if (hold_fall > release_time)
            check(same_time(hold_fall, second),
                  $sformatf("%s: HOLD fell at %0.3f ns, not at the second PH1 edge %0.3f ns", label, hold_fall, second));
        else
            check(1'b0, $sformatf("%s: HOLD still high after the second PH1 edge %0.3f ns", label, second));
        check(valid_rise > release_time && same_time(valid_rise, second),
              $sformatf("%s: VALID rose at %0.3f ns, not at the second PH1 edge %0.3f ns", label, valid_rise, second));
    endtask

    task automatic expect_brdy(input realtime moment, input string label);
        wait_until(moment + STEP);
        check(BRDY === 1'b1 && same_time(brdy_rise, moment),
              $sformatf("%s: BRDY rose at %0.3f ns, planned for %0.3f ns", label, brdy_rise, moment));
    endtask

    task automatic expect_wake;
        realtime wake;
        realtime offset;
        offset = brdy_rise - edge_after(brdy_rise) + PERIOD;
        wait_until(pd_fall + WAKE_LIMIT + 2.0 * STEP);
        if (awaiting) begin
            check(1'b0, $sformatf("no sample flagged valid within %0.1f us of PD falling at %0.3f ns",
                                  WAKE_LIMIT / 1000.0, pd_fall));
            awaiting = 1'b0;
            return;
        end
        wake = first_flagged - pd_fall;
        check(wake <= WAKE_LIMIT, $sformatf("wake-up took %0.3f us", wake / 1000.0));
        if (wake > worst_wake) begin
            worst_wake = wake;
            worst_offset = offset;
        end
    endtask

    // wake with the brdy rise placed at offset from a ph1 edge, negative before it
    task automatic wake_at(input realtime offset);
        realtime delay;
        realtime target;
        delay = u_model.brdy_delay * 1.0e9;
        target = edge_after($realtime + delay - offset + 1000.0);
        wait_until(target + offset - delay);
        lower_pd();
        expect_brdy(target + offset, $sformatf("release %0.3f ns from a PH1 edge", offset));
        expect_count($sformatf("release %0.3f ns from a PH1 edge", offset));
        expect_wake();
    endtask

    task automatic power_down_at(input realtime phase);
        wait_until(edge_after($realtime) + phase);
        raise_pd();
    endtask

    task automatic supply_dip(input realtime start, input realtime length);
        wait_until(start);
        VDD = u_model.brdy_trip - 0.05;
        #(STEP);
        check(BRDY === 1'b0, "BRDY still high with the supply below the trip");
        wait_until(start + length);
        VDD = SUPPLY;
        #(STEP);
        check(BRDY === 1'b1, "BRDY not back with the supply above the trip");
    endtask

    int      index;
    realtime target;
    bit      crossed = 1'b0;
    realtime offsets[9] = '{-2500.0, -40.0, -10.0, -1.0, 0.001, 1.0, 10.0, 40.0, 2500.0};
    realtime leads[3] = '{100.0, 20.0, 1.0};

    initial begin
        #1;

        // power-up with pd low
        lower_pd();
        for (index = 1; index <= 400; index++) begin
            #50 VDD = SUPPLY * index / 400.0;
            if (VDD >= u_model.brdy_trip && !crossed) begin
                crossed = 1'b1;
                expect_brdy($realtime, "power-up");
            end
        end
        expect_count("power-up");
        awaiting = 1'b0;

        // reset with pd high
        power_down_at(1200.0);
        wait_until(edge_after($realtime) + 3.0 * PERIOD);

        // releases near and far from a ph1 edge
        for (index = 0; index < 9; index++) begin
            wake_at(offsets[index]);
            power_down_at(300.0 + 450.0 * index);
        end

        // worst phase
        for (index = 0; index < 20; index++) begin
            wake_at(STEP + 250.0 * index);
            power_down_at(3100.0);
        end

        // the model lowers brdy with pd, so brdy is forced high to show that pd alone resets
        wake_at(-2500.0);
        force u_model.u_sequencer.BRDY = 1'b1;
        power_down_at(1500.0);
        wait_until(edge_after($realtime) + 2.0 * PERIOD + 1000.0);
        lower_pd();
        brdy_rise = $realtime;
        expect_count("release by PD with BRDY held high");
        release u_model.u_sequencer.BRDY;
        awaiting = 1'b0;

        // supply dip while running
        target = edge_after($realtime) + PERIOD;
        supply_dip(target + 1700.0, 200.0);
        expect_count("after a dip while running");

        // a dip, then a second one between the counted edges
        target = edge_after($realtime);
        supply_dip(target + 3000.0, 50.0);
        target = edge_after($realtime);
        supply_dip(target + 500.0, 50.0);
        expect_count("after a dip between the counted edges");

        // dip ending just before a ph1 edge
        target = edge_after($realtime) + PERIOD;
        supply_dip(target - 500.0, 499.0);
        expect_count("after a dip ending 1 ns before a PH1 edge");

        // short pd pulse during the start-up delay
        power_down_at(2000.0);
        wait_until(edge_after($realtime) + 700.0);
        lower_pd();
        target = $realtime;
        #1000 raise_pd();
        #500 lower_pd();
        wait_until(target + u_model.brdy_delay * 1.0e9 + STEP);
        check(BRDY === 1'b0, "BRDY rose on the start-up of a PD fall that a later PD pulse cancelled");
        expect_brdy(pd_fall + u_model.brdy_delay * 1.0e9, "after a PD pulse in the start-up delay");
        expect_count("after a PD pulse in the start-up delay");
        expect_wake();

        // short pd pulse while running
        wait_until(edge_after($realtime) + 1200.0);
        raise_pd();
        #100 lower_pd();
        expect_brdy(pd_fall + u_model.brdy_delay * 1.0e9, "after a PD pulse while running");
        expect_count("after a PD pulse while running");
        expect_wake();

        // short pd pulse between the counted edges
        power_down_at(2000.0);
        target = edge_after($realtime + u_model.brdy_delay * 1.0e9 + 1500.0);
        wait_until(target - 500.0 - u_model.brdy_delay * 1.0e9);
        lower_pd();
        expect_brdy(target - 500.0, "before a PD pulse between the counted edges");
        wait_until(target + 100.0);
        raise_pd();
        #100 lower_pd();
        expect_brdy(pd_fall + u_model.brdy_delay * 1.0e9, "after a PD pulse between the counted edges");
        wait_until(target + PERIOD + STEP);
        check(HOLD === 1'b1, "HOLD low at the second PH1 edge of a count that a PD pulse cut");
        expect_count("after a PD pulse between the counted edges");
        expect_wake();

        // pd rising just before a sampling edge
        for (index = 0; index < 3; index++) begin
            target = edge_after($realtime) + PERIOD + SAMPLE_PHASE;
            wait_until(target - PERIOD + STEP);
            check(VALID === 1'b1, "sample ahead of the PD test not flagged valid");
            wait_until(target - leads[index]);
            raise_pd();
            wait_until(target + STEP);
            check(VALID === 1'b0, $sformatf("sample flagged valid %0.3f ns after PD rose", leads[index]));
            wake_at(-1000.0);
        end

        check(flagged >= 100, $sformatf("only %0d samples flagged valid", flagged));
        $display("worst wake-up %0.3f us, release %0.3f ns after a PH1 edge", worst_wake / 1000.0, worst_offset);
        done = 1'b1;
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        check(1'b0, "time-out");
        $finish;
    end

    final begin
        if (!done) begin
            failures++;
            $display("FAIL at %0.3f ns: bench ended before its last check", $realtime);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (!done)
            $fatal(1, "sequencer bench did not finish");
    end

endmodule
