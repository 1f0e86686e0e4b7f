// Maytrip sequencer reset test

`timescale 1ns / 1ps

// One sequencer with a FLAG source that is unknown until the first
// evaluation after each reset, checked for unknown outputs
module seq_reset_case #(
    parameter bit STARTS_HIGH = 1'b0,   // STROBE level at power-up
    parameter int SEED        = 1
) (
    input  logic strobe_low_start,
    input  logic rst_n,
    input  logic range_sel,
    output int   failures,
    output int   checks
);
    localparam int PRINTED = 40;

    wire  strobe = STARTS_HIGH ? !strobe_low_start : strobe_low_start;
    logic flag;
    wire  en, eval, rsel, boost_en;
    bit   checking;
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

    // FLAG unknown from each reset until the first evaluation after it,
    // then high at seven decisions in ten
    initial flag = 1'bx;

    always @(negedge rst_n) flag = 1'bx;

    always @(negedge eval)
        if (en === 1'b1) flag = ($unsigned($random(seed)) % 10) < 7;

    // The clock gate's latch has no reset: until STROBE's first low phase
    // it holds a level of no meaning, and EVAL may be high until that
    // phase begins. Only then is EVAL judged.
    bit gate_opened;
    always @(strobe) if (strobe === 1'b0) gate_opened = 1'b1;
    initial #0.1 if (strobe === 1'b0) gate_opened = 1'b1;

    task automatic inspect(input string moment);
        if (!checking) return;
        checks++;
        if ((^{en, gate_opened ? eval : 1'b0, rsel, boost_en}) === 1'bx) begin   // x or z in any output
            failures++;
            if (failures <= PRINTED)
                $display("FAIL %0.1f ns, STROBE starting %s, %s: EN %b EVAL %b RSEL %b BOOST_EN %b",
                         $realtime, STARTS_HIGH ? "high" : "low", moment, en, eval, rsel, boost_en);
        end
    endtask

    // Every output after every STROBE edge and reset assertion
    always @(negedge rst_n) begin
        checking = 1'b1;
        #0.5 inspect("after reset assertion");
    end

    always @(posedge strobe) #0.5 inspect("after a STROBE rise");
    always @(negedge strobe) #0.5 inspect("after a STROBE fall");

    // Coverage: the boost must have been on before some resets
    int resets_with_boost;
    always @(negedge rst_n) if (boost_en === 1'b1) resets_with_boost++;

endmodule

module seq_reset;
    localparam real HALF_PERIOD_NS = 50.0;   // STROBE 100 ns, 50% duty

    logic strobe = 1'b0;
    logic rst_n, range_sel;
    int   failures_low, checks_low, failures_high, checks_high;
    int   failures;
    integer seed = 7331;

    // The two cases see the same reset in opposite STROBE phases
    seq_reset_case #(.STARTS_HIGH(1'b0), .SEED(11)) low_start (
        .strobe_low_start(strobe), .rst_n(rst_n), .range_sel(range_sel),
        .failures(failures_low), .checks(checks_low));

    seq_reset_case #(.STARTS_HIGH(1'b1), .SEED(23)) high_start (
        .strobe_low_start(strobe), .rst_n(rst_n), .range_sel(range_sel),
        .failures(failures_high), .checks(checks_high));

    always #(HALF_PERIOD_NS) strobe = !strobe;

    function automatic int pick(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // Reset asserted at an offset from a rise and released at another
    // offset from the rise a number of periods later; RANGE_SEL unknown
    // while reset is held
    task automatic reset_pulse(input real assert_ns, input int later_periods, input real release_ns);
        real held_ns;
        held_ns = later_periods * 2 * HALF_PERIOD_NS + release_ns - assert_ns;
        @(posedge strobe);
        #(assert_ns);
        rst_n     = 1'b0;
        range_sel = 1'bx;
        #(held_ns - 5);
        range_sel = pick(2);
        #5;
        rst_n = 1'b1;
    endtask

    task automatic run(input int count);
        repeat (count) begin
            @(posedge strobe);
            #(70);
            if (pick(10) == 0) range_sel = !range_sel;
        end
    endtask

    initial begin
        // Power-up: inputs unknown, reset asserted 7 ns in
        rst_n     = 1'bx;
        range_sel = 1'bx;
        #7;
        rst_n = 1'b0;
        repeat (3) @(posedge strobe);
        #20 range_sel = 1'b0;
        #5 rst_n = 1'b1;   // 25 ns into a high phase
        run(30);

        // Asynchronous resets during operation, in either phase and short
        reset_pulse(20, 2, 75);
        run(30);
        reset_pulse(60, 1, 30);
        run(30);
        reset_pulse(10, 0, 30);   // 20 ns long, inside one high phase
        run(30);
        reset_pulse(55, 0, 85);   // 30 ns long, inside one low phase
        run(30);
        reset_pulse(97, 1, 3);    // 6 ns long, across a rise
        run(30);

        // Random resets
        // Release 8 to 92 ns after a rise, at least 6 ns after assertion
        repeat (40) begin
            real assert_ns, release_ns;
            int  later;
            assert_ns  = 5 + pick(90);
            release_ns = 8 + pick(85);
            later      = pick(3);
            if (later == 0 && release_ns < assert_ns + 6) later = 1;
            reset_pulse(assert_ns, later, release_ns);
            run(5 + pick(20));
        end

        failures = failures_low + failures_high;
        if (checks_low < 1000 || checks_high < 1000) begin
            failures++;
            $display("FAIL: too few checks (%0d and %0d)", checks_low, checks_high);
        end
        if (low_start.resets_with_boost < 5 || high_start.resets_with_boost < 5) begin
            failures++;
            $display("FAIL: too few resets with the boost on (%0d and %0d)",
                     low_start.resets_with_boost, high_start.resets_with_boost);
        end
        $display("checks %0d and %0d, resets with the boost on %0d and %0d",
                 checks_low, checks_high, low_start.resets_with_boost, high_start.resets_with_boost);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
