// Self-checking testbench of nt_search around a behavioural model of the tune-mode oscillation
`timescale 1ns / 1ps

module tb_search;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic osc = 1'b0;
    logic [5:0] code;
    logic done;
    logic found;

    nt_search dut (.clk(clk), .rst_n(rst_n), .start(start), .osc(osc), .code(code), .done(done), .found(found));

    // 32 MHz crystal
    always #15.625 clk = ~clk;

    localparam real SETTLE_NS = 2000.0;
    localparam real SEARCH_NS = 3.0e6;
    localparam real HOLD_NS = 5000.0;

    // curve and transient from the runner
    real fosc [0:63];
    real transient [0:4095];
    integer transient_points;
    real transient_step_ns;
    real exponent;

    integer errors = 0;
    integer windows = 0;
    integer search;

    // time of the last code change
    real changed_at = 0.0;
    logic interrupted = 1'b0;
    always @(code) begin
        changed_at = $realtime;
        interrupted = 1'b1;
        disable oscillator.pause;
        if (dut.counting) begin
            errors = errors + 1;
            $display("selfcheck %0d: the code changed to %0d inside a count window", search, code);
        end
    end

    // oscillation frequency: f_osc of the code times the ITUNE transient since its change, to the power a
    function automatic real frequency_now();
        real age, position, ratio;
        integer index;
        age = $realtime - changed_at;
        ratio = 1.0;
        if (age < (transient_points - 1) * transient_step_ns) begin
            position = age / transient_step_ns;
            index = $rtoi(position);
            ratio = transient[index] + (position - index) * (transient[index + 1] - transient[index]);
        end
        if ($isunknown(code))
            return 0.0;
        return fosc[code] * (ratio ** exponent);
    endfunction

    // The phase advances edge to edge, in transient steps while ITUNE settles, and anew at each code change.
    real phase;
    initial begin : oscillator
        real frequency, edge_ns, wait_ns, began;
        phase = 0.0;
        forever begin
            frequency = frequency_now();
            edge_ns = (frequency > 0.0) ? (0.5 - phase) / frequency * 1.0e9 : 1.0e6;
            if (edge_ns < 0.0)
                edge_ns = 0.0;
            wait_ns = edge_ns;
            if ($realtime - changed_at < (transient_points - 1) * transient_step_ns && wait_ns > transient_step_ns)
                wait_ns = transient_step_ns;
            began = $realtime;
            interrupted = 1'b0;
            begin : pause
                #(wait_ns);
            end
            if (!interrupted && wait_ns == edge_ns) begin
                osc = ~osc;
                phase = 0.0;
            end else begin
                phase = phase + frequency * ($realtime - began) * 1.0e-9;
            end
        end
    end

    // each count window: opened late enough, and the model at f_osc over it
    real first_edge, last_edge;
    integer edges;
    always @(posedge dut.counting) begin
        windows = windows + 1;
        edges = 0;
        if ($realtime - changed_at < SETTLE_NS) begin
            errors = errors + 1;
            $display("selfcheck %0d: a count window opened %0.0f ns after a code change", search,
                     $realtime - changed_at);
        end
    end

    always @(posedge osc) begin
        if (dut.counting) begin
            if (edges == 0)
                first_edge = $realtime;
            last_edge = $realtime;
            edges = edges + 1;
        end
    end

    always @(negedge dut.counting) begin
        real measured;
        if (edges > 2 && fosc[code] > 0.0) begin
            measured = (edges - 1) / ((last_edge - first_edge) * 1.0e-9);
            if (measured / fosc[code] > 1.001 || measured / fosc[code] < 0.999) begin
                errors = errors + 1;
                $display("selfcheck %0d: osc ran at %0.1f Hz in a window at code %0d, f_osc is %0.1f Hz", search,
                         measured, code, fosc[code]);
            end
        end
    end

    // searches
    integer cases_file, transient_file, searches, status, index, held_code, windows_before;
    string cases_path, transient_path;
    real opened;

    initial begin
        if (!$value$plusargs("cases=%s", cases_path) || !$value$plusargs("transient=%s", transient_path)) begin
            $display("error: tb_search needs +cases= and +transient=");
            $finish;
        end

        // ITUNE transient after a code step, as ITUNE over its final value on an even time step
        transient_file = $fopen(transient_path, "r");
        if (transient_file == 0) begin
            $display("error: cannot open %s", transient_path);
            $finish;
        end
        status = $fscanf(transient_file, "%d %f %f", transient_points, transient_step_ns, exponent);
        if (status != 3 || transient_points < 2 || transient_points > 4096) begin
            $display("error: bad transient header in %s", transient_path);
            $finish;
        end
        for (index = 0; index < transient_points; index = index + 1) begin
            if ($fscanf(transient_file, "%f", transient[index]) != 1) begin
                $display("error: transient %s ends early", transient_path);
                $finish;
            end
        end
        $fclose(transient_file);

        cases_file = $fopen(cases_path, "r");
        if (cases_file == 0) begin
            $display("error: cannot open %s", cases_path);
            $finish;
        end
        if ($fscanf(cases_file, "%d", searches) != 1) begin
            $display("error: no case count in %s", cases_path);
            $finish;
        end

        for (search = 0; search < searches; search = search + 1) begin
            for (index = 0; index < 64; index = index + 1) begin
                if ($fscanf(cases_file, "%f", fosc[index]) != 1) begin
                    $display("error: case %0d of %s ends early", search, cases_path);
                    $finish;
                end
            end

            // reset, then one start pulse
            rst_n = 1'b0;
            start = 1'b0;
            #200.0;
            rst_n = 1'b1;
            windows_before = windows;
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;

            opened = $realtime;
            while (done !== 1'b1 && $realtime - opened < SEARCH_NS)
                @(negedge clk);

            if (done !== 1'b1) begin
                errors = errors + 1;
                $display("selfcheck %0d: no done within %0.0f us", search, SEARCH_NS / 1000.0);
            end else begin
                held_code = code;
                #(HOLD_NS);
                if (code !== held_code[5:0] || done !== 1'b1 || $isunknown(found)) begin
                    errors = errors + 1;
                    $display("selfcheck %0d: code, done or found did not hold after the search", search);
                end
            end
            if (windows == windows_before) begin
                errors = errors + 1;
                $display("selfcheck %0d: the search opened no count window", search);
            end
            $display("search %0d code %0d found %0d done %0d windows %0d", search, code, found, done,
                     windows - windows_before);
        end
        $fclose(cases_file);

        $display("target_count = %0d", dut.TARGET);
        $display("count_periods = %0d", dut.PERIODS);
        $display("selfcheck_errors = %0d", errors);
        $display("end of searches");
        $finish;
    end

endmodule
