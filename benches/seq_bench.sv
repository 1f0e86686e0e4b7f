// Maytrip sequencer self-checking bench

`timescale 1ns / 1ps

module seq_bench;
    import maytrip_detector_params::*;
    import maytrip_detector_equations::*;

    localparam real HALF_PERIOD_NS   = 50.0;   // STROBE 100 ns, 50% duty
    localparam int  RESET_SYNC_RISES = 2;      // rises through the two-stage reset synchroniser
    localparam real RAIL_MARGIN_V    = 0.045;  // discrete rail levels clear of both trips
    localparam real FLAG_GUARD_V     = 0.010;  // a rail this close to a trip may give either flag
    localparam int  RANDOM_PERIODS   = 6000;
    localparam int  SEED             = 24121;

    // Rail levels placed from the model's own trips at tt and 27 C
    localparam real TEMPERATURE  = 27.0;
    localparam real TRIP_1V10    = solved_trip(TT, 1'b0, TEMPERATURE);
    localparam real TRIP_1V20    = solved_trip(TT, 1'b1, TEMPERATURE);
    localparam real RAIL_SAGGED  = TRIP_1V10 - RAIL_MARGIN_V;         // sagged at both settings
    localparam real RAIL_BETWEEN = 0.5 * (TRIP_1V10 + TRIP_1V20);     // sagged at the 1.20 V setting only
    localparam real RAIL_GOOD    = TRIP_1V20 + RAIL_MARGIN_V;         // sagged at neither

    logic strobe    = 1'b0;
    logic rst_n;
    logic range_sel = 1'b0;
    real  rail      = RAIL_GOOD;
    real  die_temp  = TEMPERATURE;
    bit   strobe_running = 1'b1;
    wire  flag, en, eval, rsel, boost_en;
    integer seed = SEED;

    maytrip_seq sequencer (
        .clk      (strobe),
        .rst_n    (rst_n),
        .flag     (flag),
        .range_sel(range_sel),
        .en       (en),
        .eval     (eval),
        .rsel     (rsel),
        .boost_en (boost_en)
    );

    maytrip_detector #(.CORNER(TT)) detector (
        .vdd (rail),
        .temp(die_temp),
        .en  (en),
        .eval(eval),
        .rsel(rsel),
        .flag(flag)
    );

    // STROBE
    // Toggles on a 50 ns grid; clearing strobe_running holds its level.
    always begin
        #(HALF_PERIOD_NS);
        if (strobe_running) strobe = !strobe;
    end

    // Failures and coverage
    int failures;
    int valid_samples, discarded_after_reset, discarded_range;
    int boost_rises, boost_falls;
    int kept_across_change [2];       // by new range: boost on, next valid sample high
    int released_across_change [2];   // by new range: boost on, next valid sample low
    int discarded_would_raise, discarded_would_release;
    int releases_in_high, releases_in_low, resets_with_boost, resets_in_pulse;
    int stops_with_boost [2];         // by STROBE level while stopped (1: high)
    int flag_checks;

    task automatic fail(input string text);
        failures++;
        $display("FAIL %0.1f ns: %s", $realtime, text);
    endtask

    // Reference of the sequencing rules
    // Written from the architecture's Sequencer and Timing sections: it sees
    // STROBE, RST_N, RANGE_SEL and FLAG, and predicts every output.
    int  rises_after_reset;   // STROBE rises since RST_N rose
    bit  ref_en, ref_pulse, ref_boost, ref_rsel, ref_rsel_known;
    bit  pulse_after_reset;   // the current EVAL pulse began after the last reset
    bit  evaluation_ended;    // an evaluation has ended since the last reset
    bit  evaluation_range;    // RSEL during the last evaluation
    int  high_run;            // consecutive valid high samples
    bit  change_pending;      // range changed with the boost on, awaiting a valid sample
    bit  change_range;

    task automatic judge(input logic sample);
        valid_samples++;
        if (change_pending) begin
            if (sample === 1'b1) kept_across_change[change_range]++;
            else released_across_change[change_range]++;
            change_pending = 1'b0;
        end
        if (sample === 1'b1) begin
            high_run++;
            if (high_run >= 2 && !ref_boost) begin
                ref_boost = 1'b1;
                boost_rises++;
            end
        end else if (sample === 1'b0) begin
            if (ref_boost) boost_falls++;
            high_run  = 0;
            ref_boost = 1'b0;
        end else
            fail("FLAG unknown at a valid sample");
    endtask

    task automatic discard_range(input logic sample, input bit new_range);
        discarded_range++;
        if (ref_boost) begin
            change_pending = 1'b1;
            change_range   = new_range;
        end
        if (sample === 1'b1 && high_run == 1 && !ref_boost) discarded_would_raise++;
        if (sample === 1'b0 && ref_boost) discarded_would_release++;
    endtask

    always @(negedge rst_n) begin
        if (ref_boost) resets_with_boost++;
        if (ref_pulse && strobe) resets_in_pulse++;
        rises_after_reset = 0;
        ref_en            = 1'b0;
        ref_boost         = 1'b0;
        ref_rsel_known    = 1'b0;
        pulse_after_reset = 1'b0;
        evaluation_ended  = 1'b0;
        high_run          = 0;
        change_pending    = 1'b0;
    end

    always @(posedge rst_n)
        if (strobe) releases_in_high++;
        else releases_in_low++;

    always @(posedge strobe) begin : reference_rise
        logic sample;
        bit   range_now;
        sample    = flag;   // FLAG as it stood before this rise
        ref_pulse = 1'b0;
        if (!rst_n)
            ;
        else if (rises_after_reset < RESET_SYNC_RISES)
            rises_after_reset++;
        else begin
            // Reset released: EN now, EVAL from the next rise on
            range_now = range_sel;
            if (ref_en && evaluation_ended) begin
                if (evaluation_range == range_now) judge(sample);
                else discard_range(sample, range_now);
            end else if (ref_en)
                discarded_after_reset++;
            ref_pulse         = ref_en;
            pulse_after_reset = ref_en;
            if (ref_en) evaluation_range = range_now;
            ref_en         = 1'b1;
            ref_rsel       = range_now;
            ref_rsel_known = 1'b1;
        end
    end

    always @(negedge strobe) begin : reference_fall
        real rail_at_fall;
        real trip;
        bit  counted;
        counted = ref_pulse && pulse_after_reset;
        if (counted) evaluation_ended = 1'b1;
        ref_pulse = 1'b0;
        // The detector's decision, where the rail is clear of the trip,
        // read 45 ns after the fall, once FLAG has settled
        if (counted && ref_en) begin
            rail_at_fall = rail;
            trip = evaluation_range ? TRIP_1V20 : TRIP_1V10;
            #45;
            if (rail_at_fall < trip - FLAG_GUARD_V || rail_at_fall > trip + FLAG_GUARD_V) begin
                flag_checks++;
                if (flag !== (rail_at_fall < trip))
                    fail($sformatf("FLAG is %b with the rail at %0.3f V and the trip at %0.3f V",
                                   flag, rail_at_fall, trip));
            end
        end
    end

    // Outputs against the reference, every nanosecond
    // Checked from the first reset on, 0.5 ns off the stimulus grid; one
    // failure per mismatch episode.
    bit [3:0] mismatched;

    task automatic compare(input int index, input string name, input logic actual, input logic expected);
        if (actual !== expected) begin
            if (!mismatched[index])
                fail($sformatf("%s is %b, expected %b (RST_N %b, RANGE_SEL %b, FLAG %b)",
                               name, actual, expected, rst_n, range_sel, flag));
            mismatched[index] = 1'b1;
        end else
            mismatched[index] = 1'b0;
    endtask

    initial begin
        @(negedge rst_n);
        #0.5;
        forever begin
            compare(0, "EN", en, ref_en);
            compare(1, "EVAL", eval, strobe && ref_pulse);
            // RSEL is free during reset but must be known
            compare(2, "RSEL", rsel, ref_rsel_known ? ref_rsel : (rsel === 1'b1));
            compare(3, "BOOST_EN", boost_en, ref_boost);
            #1;
        end
    end

    // Stimulus steps
    task automatic after_rise(input real offset_ns);
        @(posedge strobe);
        #(offset_ns);
    endtask

    task automatic periods(input int count);
        repeat (count) @(posedge strobe);
    endtask

    // Change the rail in the low phase, before the next evaluation
    task automatic rail_to(input real level);
        after_rise(70);
        rail = level;
    endtask

    task automatic range_to(input bit value, input real offset_ns);
        after_rise(offset_ns);
        range_sel = value;
    endtask

    // Hold STROBE high or low for a number of periods
    task automatic stop_strobe(input real offset_ns, input int count);
        after_rise(offset_ns);
        strobe_running = 1'b0;
        if (ref_boost) stops_with_boost[offset_ns < HALF_PERIOD_NS]++;
        #(count * 2 * HALF_PERIOD_NS);
        strobe_running = 1'b1;
    endtask

    // Ramp the rail in 1 ns steps, off the STROBE grid
    task automatic ramp(input real from, input real to, input real duration_ns);
        int steps;
        steps = $rtoi(duration_ns);
        #0.25;
        for (int step = 0; step <= steps; step++) begin
            rail = from + (to - from) * step / steps;
            #1;
        end
    endtask

    function automatic int pick(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // Offset from a rise, clear of both STROBE edges by at least 3 ns
    function automatic real random_offset();
        int offset;
        offset = 3 + pick(90);
        if (offset >= 47) offset += 6;
        return offset;
    endfunction

    function automatic real random_level();
        case (pick(4))
            0: return RAIL_SAGGED;
            1: return RAIL_BETWEEN;
            2: return RAIL_GOOD;
            default: return 1.00 + 0.001 * pick(321);
        endcase
    endfunction

    initial begin
        if (TRIP_1V20 - TRIP_1V10 < 2 * RAIL_MARGIN_V || TRIP_1V10 < 1.0 || TRIP_1V20 > 1.35)
            fail($sformatf("model trips %0.3f and %0.3f V leave no room for the rail levels",
                           TRIP_1V10, TRIP_1V20));
        $display("rail levels %0.3f, %0.3f and %0.3f V; trips %0.3f and %0.3f V",
                 RAIL_SAGGED, RAIL_BETWEEN, RAIL_GOOD, TRIP_1V10, TRIP_1V20);

        // Reset at power-up, released in the middle of a high phase
        // Asserted 1 ns after time zero: a level held from time zero makes
        // no edge for the flops' asynchronous reset in simulation.
        #1 rst_n = 1'b0;
        periods(3);
        after_rise(25);
        rst_n = 1'b1;
        periods(6);

        // Sag at the 1.10 V setting: boost after two valid highs, release at the first low
        rail_to(RAIL_SAGGED);
        periods(6);
        rail_to(RAIL_GOOD);
        periods(4);

        // One high sample alone raises nothing
        rail_to(RAIL_SAGGED);
        rail_to(RAIL_GOOD);
        periods(4);

        // Boost on across range changes, both directions
        rail_to(RAIL_SAGGED);
        periods(4);
        range_to(1'b1, 70);
        periods(4);
        range_to(1'b0, 25);
        periods(4);

        // Discarded low sample: the old range saw a good rail, the new one a sag
        rail_to(RAIL_BETWEEN);
        range_to(1'b1, 70);
        periods(4);

        // Range change to a setting where the rail is good: release at the next valid sample
        range_to(1'b0, 70);
        periods(4);

        // Discarded high sample after one valid high
        rail_to(RAIL_GOOD);
        range_to(1'b1, 70);
        periods(3);
        rail_to(RAIL_BETWEEN);
        periods(1);
        range_to(1'b0, 70);   // one valid high at 1.20 V, the next sample discarded
        periods(4);

        // STROBE stops low, then high, with the boost on
        rail_to(RAIL_SAGGED);
        periods(4);
        stop_strobe(60, 20);
        periods(3);
        fork
            stop_strobe(10, 20);
            begin
                #1000;
                rail = RAIL_GOOD;   // rail recovers while STROBE is stopped
            end
        join
        periods(4);

        // Reset during an evaluation with the boost on, released in a low phase
        rail_to(RAIL_SAGGED);
        periods(4);
        after_rise(20);
        rst_n = 1'b0;
        periods(2);
        after_rise(75);
        rst_n = 1'b1;
        periods(8);

        // Reset in a low phase, released near a rise
        after_rise(60);
        rst_n = 1'b0;
        after_rise(97);
        rst_n = 1'b1;
        periods(8);
        rail_to(RAIL_GOOD);
        periods(4);

        // Rail profile of the system bench: down and back at each setting,
        // with range changes on the way
        range_to(1'b0, 70);
        ramp(1.25, 1.00, 10000);
        ramp(1.00, 1.05, 2000);
        range_to(1'b1, 70);
        ramp(1.05, 1.32, 10000);
        ramp(1.32, 1.08, 10000);
        ramp(1.08, 1.15, 3000);
        range_to(1'b0, 70);
        ramp(1.15, 1.32, 5000);
        periods(4);

        // Random periods: rail, range, reset and STROBE stops
        repeat (RANDOM_PERIODS) begin
            int draw;
            draw = pick(100);
            if (draw < 40) begin
                after_rise(random_offset());
                rail = random_level();
            end else if (draw < 48)
                range_to(!range_sel, random_offset());
            else if (draw == 48) begin
                after_rise(random_offset());
                rst_n = 1'b0;
                periods(pick(3));
                after_rise(random_offset());
                rst_n = 1'b1;
            end else if (draw == 49)
                stop_strobe(random_offset(), 1 + pick(20));
            else
                periods(1);
        end
        periods(4);

        // Coverage
        if (valid_samples < 1000) fail($sformatf("only %0d valid samples", valid_samples));
        if (discarded_after_reset < 10) fail("too few samples discarded after reset");
        if (discarded_range < 10) fail("too few samples discarded at range changes");
        if (boost_rises < 20 || boost_falls < 20) fail("too few BOOST_EN rises or falls");
        for (int range = 0; range < 2; range++) begin
            if (kept_across_change[range] < 1)
                fail($sformatf("BOOST_EN never kept across a change to range %0d", range));
            if (released_across_change[range] < 1)
                fail($sformatf("BOOST_EN never released after a change to range %0d", range));
            if (stops_with_boost[range] < 1)
                fail($sformatf("STROBE never stopped %s with the boost on", range ? "high" : "low"));
        end
        if (discarded_would_raise < 1 || discarded_would_release < 1)
            fail("no discarded sample that would have moved BOOST_EN");
        if (releases_in_high < 2 || releases_in_low < 2) fail("too few reset releases in each phase");
        if (resets_with_boost < 1 || resets_in_pulse < 1) fail("no reset with the boost on or during EVAL");
        if (flag_checks < 1000) fail("too few detector decisions checked against the rail");

        $display("valid samples %0d, discarded after reset %0d, at range changes %0d",
                 valid_samples, discarded_after_reset, discarded_range);
        $display("BOOST_EN rises %0d, falls %0d; kept across range changes %0d and %0d, released %0d and %0d",
                 boost_rises, boost_falls, kept_across_change[1], kept_across_change[0],
                 released_across_change[1], released_across_change[0]);
        $display("discarded samples that would have raised or released BOOST_EN %0d and %0d",
                 discarded_would_raise, discarded_would_release);
        $display("reset releases in high and low phases %0d and %0d; resets with boost %0d, during EVAL %0d",
                 releases_in_high, releases_in_low, resets_with_boost, resets_in_pulse);
        $display("STROBE stops with the boost on, high and low: %0d and %0d; detector decisions checked %0d",
                 stops_with_boost[1], stops_with_boost[0], flag_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
