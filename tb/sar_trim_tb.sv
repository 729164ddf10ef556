// ----------------------------------------------------------------------------
// sar_trim_tb.sv    Trim search against a model of the filter's phase
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_trim_tb;

    // ---- Search timing ----
    localparam int PERIODS    = 28;
    localparam int AUTOZERO   = 10;
    localparam int FIRST      = 11;     // first and last decision counted
    localparam int LAST       = 26;
    localparam int MAJORITY   = 8;      // leads above this clear the bit
    localparam int STEPS      = 4;
    localparam int SEARCH     = STEPS * PERIODS;
    // test_en's synchronizer takes two edges, and the third starts step 0.
    localparam int START_EDGE = 3;
    localparam int HOLD       = 40;     // periods checked after done

    // ---- Reference, filter and comparator ----
    localparam real PERIOD    = 125000.0;   // ns
    localparam real FREF      = 8000.0;     // Hz
    localparam real OMEGA     = 2.0 * 3.14159265358979 / PERIOD;
    localparam real Q         = 5.0;
    localparam real AMPLITUDE = 50.0;       // mV peak, 1 mVpp at 40 dB
    // 105 nV/rtHz at the input, 40 dB, over the filter's 2.5 kHz noise bandwidth
    localparam real SIGMA     = 0.5;        // mV rms at each decision
    localparam real DELAY     = 86.0;       // ns, test comparator
    localparam real MARGIN    = 2.0;        // ns kept between lead and a clock edge
    localparam real REACH     = PERIOD / 4.0 - 1000.0;
    localparam real UNCERTAIN = 1.0e-4;

    // ---- Device under test ----
    localparam logic IDLE = 1'b0;
    `include "sar_trim_dut.svh"

    // ---- Case under test ----
    typedef enum {RANDOM, MODEL, PATTERN} source_t;

    source_t    source = RANDOM;
    string      case_name = "start";
    bit [28:1]  pattern [0:STEPS-1];
    real        die_x;
    real        die_f0;
    real        sigma;
    integer     noise_seed = 1;
    integer     random_seed = 2;
    integer     pick_seed = 3;

    // ---- Reference search ----
    int         released = 0;
    bit         decision [0:STEPS-1][1:PERIODS];
    int         counted [0:STEPS-1];
    logic [3:0] kept;
    logic [3:0] trial;
    logic [3:0] trial_bit;
    logic [3:0] final_code;
    logic [3:0] expect_code = '0;
    logic       expect_az = 1'b0;
    logic       expect_done = 1'b0;
    bit         checking = 1'b0;
    real        last_edge = -1.0;
    real        last_drop = -1.0;

    int         checks = 0;
    int         failures = 0;
    int         searches = 0;
    int         dies = 0;
    int         neighbours = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 40)
            $display("logic: FAIL %s at %0.3f us, edge %0d after release: %s",
                     case_name, $realtime / 1000.0, released, what);
    endtask

    task automatic check(input bit good, input string what);
        checks++;
        if (!good)
            fail(what);
    endtask

    // ============================================================================
    // Filter and comparator model
    // ============================================================================
    // A die is given by the code x, not necessarily whole, at which its
    // normal-mode f0, proportional to (72 + code)/80, would equal FREF. Test mode
    // runs the trim half a unit low. Phase is positive where the filter's f0 lies
    // above the tone, so the output leads and lead is high at the edge:
    // phase = -atan(2 Q (FREF - f0)/f0).
    function automatic real phase(input int value);
        real f0;
        f0 = die_f0 * (72.0 + value - 0.5) / 80.0;
        return -$atan(2.0 * Q * (FREF - f0) / f0);
    endfunction

    function automatic real distance(input int value);
        real error;
        error = die_f0 * (72.0 + value) / 80.0 - FREF;
        return error < 0.0 ? -error : error;
    endfunction

    function automatic int nearest_code();
        int best;
        best = 0;
        for (int value = 1; value < 16; value++)
            if (distance(value) < distance(best))
                best = value;
        return best;
    endfunction

    function automatic real uniform();
        return $dist_uniform(random_seed, 0, 1000000) / 1.0e6;
    endfunction

    // lead is a square wave that rises where the filter output crosses zero
    // upwards, DELAY later. These return that crossing against the sampling edge
    // in ns: negative means lead is high at the edge.
    function automatic real model_offset(input int value);
        real swing;
        swing = sigma * $dist_normal(noise_seed, 0, 1000000) / 1.0e6 / AMPLITUDE;
        if (swing > 0.999)
            swing = 0.999;
        if (swing < -0.999)
            swing = -0.999;
        return DELAY - (phase(value) + $asin(swing)) / OMEGA;
    endfunction

    // Pattern crossings gather near the edge, down to MARGIN.
    function automatic real pattern_offset(input bit level);
        real size;
        size = MARGIN + (REACH - MARGIN) * uniform() ** 3;
        return level ? -size : size;
    endfunction

    function automatic real plan();
        int  n;
        int  step;
        int  period;
        bit  level;
        real offset;

        n = released + 1 - START_EDGE;
        if (!test_en || n < 1 || n > SEARCH || source == RANDOM)
            return pattern_offset(uniform() < 0.5);
        step   = (n - 1) / PERIODS;
        period = (n - 1) % PERIODS + 1;

        if (source == PATTERN)
            offset = pattern_offset(pattern[step][period]);
        else if ($isunknown(code))
            offset = pattern_offset(uniform() < 0.5);
        else if (period >= FIRST && period <= LAST)
            offset = model_offset(code);
        else if (period < AUTOZERO)
            offset = pattern_offset(uniform() < 0.5);
        else begin
            // Just outside the window lead takes the level opposite to the
            // model's, so a window moved by a period changes the count.
            level = phase(code) - OMEGA * DELAY > 0.0;
            offset = pattern_offset(!level);
        end

        if (offset > REACH)
            offset = REACH;
        if (offset < -REACH)
            offset = -REACH;
        if (offset > -MARGIN && offset < MARGIN)
            offset = offset < 0.0 ? -MARGIN : MARGIN;
        decision[step][period] = offset < 0.0;
        return offset;
    endfunction

    // ---- Comparator output ----
    // Each rise is planned at the fall before it, after the edge that may have
    // changed the code, and at least a quarter period ahead.
    initial begin : comparator
        real edge_time;
        real offset;
        edge_time = PERIOD / 2.0;
        forever begin
            offset = plan();
            #(edge_time + offset - $realtime) lead = 1'b1;
            #(PERIOD / 2.0) lead = 1'b0;
            edge_time = edge_time + PERIOD;
        end
    end

    // ============================================================================
    // Reference search and output checks
    // ============================================================================
    task automatic advance();
        int n;
        int step;
        int period;
        int count;

        n = released - START_EDGE;
        if (released == 0 || n < 0) begin
            expect_code = '0;
            expect_az   = 1'b0;
            expect_done = 1'b0;
        end else if (n == 0) begin
            kept        = '0;
            trial_bit   = 4'b1000;
            trial       = 4'b1000;
            expect_code = trial;
            expect_az   = 1'b1;
            expect_done = 1'b0;
        end else if (n <= SEARCH) begin
            step   = (n - 1) / PERIODS;
            period = (n - 1) % PERIODS + 1;
            if (period == AUTOZERO)
                expect_az = 1'b0;
            if (period == PERIODS) begin
                count = 0;
                for (int p = FIRST; p <= LAST; p++)
                    count += decision[step][p];
                counted[step] = count;
                if (count <= MAJORITY)
                    kept = trial;
                if (step == STEPS - 1) begin
                    expect_code = kept;
                    expect_done = 1'b1;
                end else begin
                    trial_bit   = trial_bit >> 1;
                    trial       = kept | trial_bit;
                    expect_code = trial;
                    expect_az   = 1'b1;
                end
            end
        end
    endtask

    task automatic compare(input string where);
        check(code === expect_code, $sformatf("%s: code %b, expected %b", where, code, expect_code));
        check(az === expect_az, $sformatf("%s: az %b, expected %b", where, az, expect_az));
        check(done === expect_done, $sformatf("%s: done %b, expected %b", where, done, expect_done));
    endtask

    always @(posedge clk) begin
        last_edge = $realtime;
        if (test_en)
            released++;
        #1;
        advance();
        if (checking)
            compare("after the edge");
    end

    always @(negedge clk)
        if (checking)
            compare("mid-period");

    always @(negedge test_en) begin
        last_drop = $realtime;
        released  = 0;
        advance();
        #1;
        if (checking)
            compare("test_en low");
    end

    always @(code or az or done)
        if (checking && $realtime != last_edge && $realtime != last_drop)
            fail($sformatf("outputs moved between clock edges (code %b, az %b, done %b)", code, az, done));

    // ============================================================================
    // Cases
    // ============================================================================
    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // test_en rises `delay` ns after an edge and the search runs to HOLD
    // periods past done. With `abort` above zero, test_en falls that many edges
    // after release and the search starts again.
    task automatic search(input string name, input real delay, input int abort);
        case_name = name;
        test_en = 1'b0;
        wait_edges(3);
        #(delay) test_en = 1'b1;

        if (abort > 0) begin
            wait_edges(abort);
            #(MARGIN + (PERIOD - 2.0 * MARGIN) * uniform()) test_en = 1'b0;
            wait_edges(3);
            #(delay) test_en = 1'b1;
        end

        wait (released == START_EDGE + SEARCH + HOLD);
        #(PERIOD / 3.0);
        final_code = code;
        searches++;
        test_en = 1'b0;
    endtask

    task automatic random_delay(output real delay);
        delay = MARGIN + (PERIOD - 2.0 * MARGIN) * uniform();
    endtask

    // A step pattern with `leads` of the 16 counted decisions high. Periods 10,
    // 27 and 28 take `outside`, and the autozero periods are random.
    function automatic bit [28:1] window_pattern(input int leads, input bit outside);
        bit [28:1] value;
        int        slots [16];
        int        pick;
        int        held;

        for (int p = 1; p < AUTOZERO; p++)
            value[p] = uniform() < 0.5;
        value[AUTOZERO] = outside;
        value[27]       = outside;
        value[28]       = outside;
        for (int k = 0; k < 16; k++) begin
            slots[k] = FIRST + k;
            value[FIRST + k] = 1'b0;
        end
        for (int k = 0; k < leads; k++) begin
            pick = k + $unsigned($dist_uniform(pick_seed, 0, 15 - k));
            held = slots[k];
            slots[k] = slots[pick];
            slots[pick] = held;
            value[slots[k]] = 1'b1;
        end
        return value;
    endfunction

    // Probe of one period: eight counted leads elsewhere and a lead at `period`,
    // so the bit is cleared exactly when `period` is counted.
    function automatic bit [28:1] probe_pattern(input int period);
        bit [28:1] value;
        int        placed;
        int        slot;

        value = '0;
        value[period] = 1'b1;
        placed = 0;
        while (placed < 8) begin
            slot = FIRST + $dist_uniform(pick_seed, 0, 15);
            if (slot != period && !value[slot]) begin
                value[slot] = 1'b1;
                placed++;
            end
        end
        return value;
    endfunction

    task automatic pattern_search(input string name);
        real delay;
        source = PATTERN;
        random_delay(delay);
        search(name, delay, 0);
    endtask

    function automatic real normal_cdf(input real value);
        real x;
        real t;
        real erf;
        x = (value < 0.0 ? -value : value) / $sqrt(2.0);
        t = 1.0 / (1.0 + 0.3275911 * x);
        erf = 1.0 - t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027
              + t * 1.061405429)))) * $exp(-x * x);
        return value < 0.0 ? 0.5 * (1.0 - erf) : 0.5 * (1.0 + erf);
    endfunction

    // Chance that the majority clears the bit at a trial code, with the model's
    // noise. A decision is uncertain where either outcome has a chance of at
    // least UNCERTAIN.
    function automatic bit uncertain(input int value);
        real p;
        real clear;
        real ways;
        p = normal_cdf(AMPLITUDE * $sin(phase(value) - OMEGA * DELAY) / sigma);
        clear = 0.0;
        for (int k = MAJORITY + 1; k <= 16; k++) begin
            ways = 1.0;
            for (int j = 0; j < k; j++)
                ways = ways * (16 - j) / (j + 1);
            clear = clear + ways * p ** k * (1.0 - p) ** (16 - k);
        end
        return clear >= UNCERTAIN && 1.0 - clear >= UNCERTAIN;
    endfunction

    task automatic die(input string name, input real x, input real noise, input integer seed);
        int  nearest;
        int  found;
        real delay;

        source     = MODEL;
        die_x      = x;
        die_f0     = FREF * 80.0 / (72.0 + x);
        sigma      = noise;
        noise_seed = seed;
        random_delay(delay);
        search(name, delay, 0);
        dies++;

        found = final_code;
        nearest = nearest_code();
        checks++;
        if (found != nearest) begin
            if ((found == nearest + 1 || found == nearest - 1) && uncertain(found > nearest ? found : nearest))
                neighbours++;
            else
                fail($sformatf("code %0d for a die at x %0.4f, nearest %0d, decisions %0d %0d %0d %0d of 16",
                               found, x, nearest, counted[0], counted[1], counted[2], counted[3]));
        end
    endtask

    initial begin : cases
        real    delay;
        real    x;
        integer seed;
        int     planned;

        wait_edges(4);
        checking = 1'b1;
        planned = 0;

        // ---- Ends of the range ----
        for (int s = 0; s < STEPS; s++)
            pattern[s] = '1;
        pattern_search("every decision lead");
        for (int s = 0; s < STEPS; s++)
            pattern[s] = '0;
        pattern_search("every decision lag");
        planned += 2;

        // ---- Ties and near ties with the periods outside set against them ----
        for (int r = 0; r < 3; r++) begin
            for (int s = 0; s < STEPS; s++)
                pattern[s] = window_pattern(8, 1'b1);
            pattern_search($sformatf("ties, leads outside %0d", r));
            for (int s = 0; s < STEPS; s++)
                pattern[s] = window_pattern(9, 1'b0);
            pattern_search($sformatf("nine leads, lags outside %0d", r));
            for (int s = 0; s < STEPS; s++)
                pattern[s] = window_pattern(7 + $unsigned($dist_uniform(pick_seed, 0, 2)), uniform() < 0.5);
            pattern_search($sformatf("seven to nine leads %0d", r));
            planned += 3;
        end
        for (int s = 0; s < STEPS; s++) begin
            pattern[s] = window_pattern(8, 1'b1);
            pattern[s][FIRST] = 1'b0;
            pattern[s][LAST]  = 1'b0;
            pattern[s][FIRST + 1] = 1'b1;
            pattern[s][LAST - 1]  = 1'b1;
        end
        pattern_search("ties, window edges lag, outside leads");
        planned++;

        // ---- Every period probed for whether it is counted ----
        for (int first = 1; first <= PERIODS; first += STEPS) begin
            for (int s = 0; s < STEPS; s++)
                pattern[s] = probe_pattern(first + s);
            pattern_search($sformatf("window probe, periods %0d to %0d", first, first + STEPS - 1));
            planned++;
        end

        // ---- Random decisions ----
        for (int r = 0; r < 20; r++) begin
            for (int s = 0; s < STEPS; s++)
                for (int p = 1; p <= PERIODS; p++)
                    pattern[s][p] = uniform() < 0.5;
            pattern_search($sformatf("random decisions %0d", r));
            planned++;
        end

        // ---- Release next to an edge, and a search cut short ----
        source = PATTERN;
        for (int s = 0; s < STEPS; s++)
            pattern[s] = window_pattern(9, 1'b0);
        search("release just after an edge", MARGIN, 0);
        search("release just before an edge", PERIOD - MARGIN, 0);
        for (int cut = 0; cut < 4; cut++) begin
            for (int s = 0; s < STEPS; s++)
                pattern[s] = window_pattern(7 + $unsigned($dist_uniform(pick_seed, 0, 2)), 1'b1);
            random_delay(delay);
            search($sformatf("test_en dropped in step %0d", cut), delay,
                   START_EDGE + cut * PERIODS + $unsigned($dist_uniform(pick_seed, 1, PERIODS - 1)));
        end
        planned += 6;

        // ---- Dies from fixed seeds ----
        seed = 20261;
        for (int k = 0; k < 300; k++) begin
            x = -1.5 + 18.0 * $dist_uniform(seed, 0, 1000000) / 1.0e6;
            die($sformatf("die %0d", k), x, SIGMA, 7000 + k);
        end
        planned += 300;

        // ---- Ends of the trim range ----
        die("die far below the range", -3.0, SIGMA, 8001);
        die("die at code 0", 0.2, SIGMA, 8002);
        die("die at code 15", 14.8, SIGMA, 8003);
        die("die far above the range", 18.0, SIGMA, 8004);
        planned += 4;

        // ---- Noisy decisions next to each boundary ----
        for (int boundary = 1; boundary < 16; boundary++)
            for (int k = -1; k <= 1; k++) begin
                x = boundary - 0.5 + 0.04 * k;
                die($sformatf("noisy die at boundary %0d, %0d", boundary, k), x, 4.0 * SIGMA,
                    9000 + 3 * boundary + k);
                planned++;
            end

        checking = 1'b0;
        if (searches != planned)
            fail($sformatf("%0d of %0d searches ran", searches, planned));
        $display("logic: %0d searches, %0d checks, %0d dies, %0d of them one code from the nearest %s",
                 searches, checks, dies, neighbours, "where the model's decision is uncertain");
        $display("logic.failures = %0d", failures);
        $finish;
    end

    initial begin : watchdog
        #(150000.0 * PERIOD);
        $fatal(1, "logic: bench did not finish");
    end

endmodule
