`timescale 1ns / 1ps

module tail_sar_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       above;
    logic       tail_sel = 1'b0;
    logic [4:0] tail_set = 5'd0;
    logic [4:0] tail;
    logic       done;
    int         threshold;
    int         failures = 0;

    tail_sar dut (.*);

    always #12.5 clk = ~clk;

    // the swing passes the threshold from this code up
    assign above = (tail >= threshold);

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s (threshold %0d, tail %0d, done %b)", what, threshold, tail, done);
        end
    endtask

    task automatic search(input int limit);
        int edges;
        bit cleared;
        threshold = limit;
        @(negedge clk) start = 1'b1;
        @(posedge clk);
        edges = 0;
        cleared = 1'b0;

        // done of the previous search holds until the synchronised start clears it
        do begin
            @(posedge clk);
            edges++;
            #1;
            if (!done) cleared = 1'b1;
        end while (!(cleared && done) && edges < 40);
        check(edges == 27, $sformatf("done %0d clocks after start is first sampled", edges));
        check(tail == ((limit > 0) ? ((limit > 31) ? 31 : limit - 1) : 0), "highest code below the threshold");
        @(negedge clk) start = 1'b0;
        repeat (2) @(posedge clk);
    endtask

    initial begin
        threshold = 40;

        // reset
        repeat (3) @(posedge clk);
        #1 check(tail === 5'd0 && done === 1'b0, "outputs known and zero in reset");

        // stored code, no clock needed
        tail_sel = 1'b1;
        tail_set = 5'd21;
        #1 check(tail === 5'd21, "stored code drives the tail in reset");
        tail_sel = 1'b0;
        #1 check(tail === 5'd0, "sequencer code back in reset");

        @(negedge clk) rst_n = 1'b1;
        for (int limit = 0; limit <= 32; limit++) search(limit);

        // held start does not restart
        threshold = 10;
        @(negedge clk) start = 1'b1;
        repeat (60) @(posedge clk);
        #1 check(done && tail == 5'd9, "one search for a held start");
        start = 1'b0;

        $display("%0d failures", failures);
        if (failures == 0) $display("PASS");
        $finish(0);
    end

endmodule
