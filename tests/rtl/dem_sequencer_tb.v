`timescale 1ns / 1ps

module dem_sequencer_tb;

    reg        clk = 1'b0;
    reg        rst_n = 1'b1;
    reg  [2:0] p = 3'd1;
    wire [5:0] sel;
    wire       bad_p;

    integer  errors = 0;
    integer  hits [0:7][0:5];
    reg [2:0] start [0:7];
    realtime last_edge = -1.0;
    realtime last_reset = -1.0;
    integer  round, i;

    dem_sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .p(p),
        .sel(sel),
        .bad_p(bad_p)
    );

    task fail(input string check);
        begin
            errors = errors + 1;
            $display("dem_sequencer_tb: %s", check);
        end
    endtask

    function good(input [2:0] value);
        good = value == 3'd1 || value == 3'd2 || value == 3'd3 || value == 3'd5;
    endfunction

    // units first .. first + count - 1, modulo 6
    function [5:0] units(input [2:0] first, input [2:0] count);
        integer j;
        begin
            units = 6'b000000;
            for (j = 0; j < count; j = j + 1)
                units[(first + j) % 6] = 1'b1;
        end
    endfunction

    task clear_hits;
        integer k, n;
        begin
            for (k = 0; k < 8; k = k + 1)
                for (n = 0; n < 6; n = n + 1)
                    hits[k][n] = 0;
        end
    endtask

    task clear_model;
        integer k;
        begin
            for (k = 0; k < 8; k = k + 1)
                start[k] = 3'd0;
        end
    endtask

    // One rising edge with p set half a period before it
    task tick(input [2:0] value);
        begin
            p = value;
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end
    endtask

    // One conversion, checked against the model counters
    task conversion(input string check, input [2:0] value);
        integer u;
        begin
            tick(value);
            if (good(value)) begin
                if ($countones(sel) != value)
                    fail($sformatf("%s p = %0d: sel %b has %0d bits set, not %0d",
                        check, value, sel, $countones(sel), value));
                if (sel !== units(start[value], value))
                    fail($sformatf("%s p = %0d: sel %b, expected %b",
                        check, value, sel, units(start[value], value)));
                if (bad_p !== 1'b0)
                    fail($sformatf("%s p = %0d: bad_p is %b", check, value, bad_p));
                for (u = 0; u < 6; u = u + 1)
                    if (sel[u] === 1'b1)
                        hits[value][u] = hits[value][u] + 1;
                advance(value);
            end else begin
                if (sel !== 6'b000000)
                    fail($sformatf("%s p = %0d: sel %b, expected none", check, value, sel));
                if (bad_p !== 1'b1)
                    fail($sformatf("%s p = %0d: bad_p is %b, not 1", check, value, bad_p));
            end
        end
    endtask

    task advance(input [2:0] value);
        start[value] = start[value] == 3'd5 ? 3'd0 : start[value] + 3'd1;
    endtask

    // Every unit selected p times since the last clear
    task check_hits(input string check, input [2:0] value);
        integer n;
        begin
            for (n = 0; n < 6; n = n + 1)
                if (hits[value][n] != value)
                    fail($sformatf("%s p = %0d: unit %0d selected %0d times, not %0d",
                        check, value, n, hits[value][n], value));
        end
    endtask

    // Every p in turn without an edge, sel and bad_p held
    task sweep(input string check);
        reg [2:0] was_p;
        reg [5:0] was_sel;
        reg       was_bad;
        integer k;
        begin
            was_p = p;
            was_sel = sel;
            was_bad = bad_p;
            for (k = 0; k < 8; k = k + 1) begin
                p = k[2:0];
                #0.5;
                if (sel !== was_sel || bad_p !== was_bad)
                    fail($sformatf("%s: p %0d -> %0d moved sel to %b and bad_p to %b",
                        check, was_p, k, sel, bad_p));
            end
            p = was_p;
        end
    endtask

    // Reset between edges, held over three edges
    task reset(input string check);
        begin
            #2 rst_n = 1'b0;
            #1;
            if (sel !== 6'b000000 || bad_p !== 1'b0)
                fail($sformatf("%s: sel %b and bad_p %b right after rst_n fell, not 0",
                    check, sel, bad_p));
            #2;
            tick(3'd1);
            tick(3'd5);
            tick(3'd0);
            if (sel !== 6'b000000 || bad_p !== 1'b0)
                fail($sformatf("%s: sel %b and bad_p %b after edges with rst_n low, not 0",
                    check, sel, bad_p));
            rst_n = 1'b1;
            clear_model;
        end
    endtask

    // Outputs move only on a rising clk edge or on reset
    always @(posedge clk)
        last_edge = $realtime;

    always @(negedge rst_n)
        last_reset = $realtime;

    always @(sel or bad_p)
        if ($realtime != last_edge && $realtime != last_reset)
            fail($sformatf("between edges: sel %b and bad_p %b changed at %0.1f ns",
                sel, bad_p, $realtime));

    initial begin
        clear_hits;
        clear_model;

        // Reset state
        reset("reset");

        // Counters start at unit 0
        tick(3'd1);
        if (sel !== 6'b000001)
            fail($sformatf("first edge p = 1: sel %b, expected 000001", sel));

        // Interleaved p
        reset("reset before interleaving");
        clear_hits;
        for (round = 0; round < 6; round = round + 1) begin
            conversion("interleaved", 3'd1);
            conversion("interleaved", 3'd2);
            conversion("interleaved", 3'd3);
            conversion("interleaved", 3'd5);
        end
        check_hits("interleaved", 3'd1);
        check_hits("interleaved", 3'd2);
        check_hits("interleaved", 3'd3);
        check_hits("interleaved", 3'd5);

        // Held p, from wherever the counters are
        conversion("held", 3'd2);
        conversion("held", 3'd3);
        conversion("held", 3'd3);
        clear_hits;
        for (i = 0; i < 6; i = i + 1)
            conversion("held", 3'd1);
        for (i = 0; i < 6; i = i + 1)
            conversion("held", 3'd2);
        for (i = 0; i < 6; i = i + 1)
            conversion("held", 3'd3);
        for (i = 0; i < 6; i = i + 1)
            conversion("held", 3'd5);
        check_hits("held", 3'd1);
        check_hits("held", 3'd2);
        check_hits("held", 3'd3);
        check_hits("held", 3'd5);

        // Reset in mid-run, with every counter away from 0
        conversion("before mid-run reset", 3'd1);
        conversion("before mid-run reset", 3'd5);
        conversion("before mid-run reset", 3'd5);
        reset("mid-run reset");
        conversion("mid-run reset", 3'd1);
        conversion("mid-run reset", 3'd2);
        conversion("mid-run reset", 3'd3);
        conversion("mid-run reset", 3'd5);

        // Bad p, alone and in a row, between good ones
        conversion("bad p", 3'd0);
        conversion("bad p", 3'd1);
        conversion("bad p", 3'd4);
        conversion("bad p", 3'd2);
        conversion("bad p", 3'd6);
        conversion("bad p", 3'd3);
        conversion("bad p", 3'd7);
        conversion("bad p", 3'd5);
        conversion("bad p", 3'd0);
        conversion("bad p", 3'd4);
        conversion("bad p", 3'd6);
        conversion("bad p", 3'd7);
        conversion("bad p", 3'd1);
        conversion("bad p", 3'd2);
        conversion("bad p", 3'd3);
        conversion("bad p", 3'd5);

        // Changes of p between edges
        for (i = 0; i < 8; i = i + 1) begin
            conversion("between edges", i[2:0]);
            sweep("between edges with clk low");
            p = i[2:0];
            #5 clk = 1'b1;
            #1 sweep("between edges with clk high");
            #4 clk = 1'b0;
            if (good(i[2:0]))
                advance(i[2:0]);
        end
        conversion("after edges", 3'd1);
        conversion("after edges", 3'd2);
        conversion("after edges", 3'd3);
        conversion("after edges", 3'd5);

        if (errors == 0)
            $display("dem_sequencer_tb: PASS");
        else
            $display("dem_sequencer_tb: FAIL (%0d errors)", errors);
        $finish(0);
    end

endmodule
