`timescale 1ns / 1ps

module bist_tb;

    // SLICE'S CYCLE: 5 ns high first, 3 ns low
    localparam real HIGH = 5.0;
    localparam real LOW = 3.0;
    localparam int TIMEOUT = 400;
    // after the model's write, before the next falling edge
    localparam real FAULT_AT = 4.5;
    // inside the model's 0.1 ns hold
    localparam real HOLD_MOVE = 0.05;

    logic CLK = 1'b0;
    logic RESET_N = 1'b1;
    logic TEST = 1'b0;
    logic DONE, PASS;
    logic [3:0] FAIL_ADDR;

    // user's values: none of them a value that the self-test drives
    localparam logic [3:0] USER_A = 4'hA;
    localparam logic [15:0] USER_D = 16'hC3A5;
    logic [3:0] A_USER = USER_A;
    logic [15:0] D_USER = USER_D;
    logic RE_USER = 1'b0;
    logic WE_USER = 1'b0;

    logic [3:0] A;
    logic [15:0] D, Q;
    logic RE, WE;

    // pins of the model, where the hold scenario moves A[0]
    logic hold_move = 1'b0;
    wire [3:0] A_PIN = A ^ {3'b000, hold_move};

    supply1 vdd;
    supply0 vss;

    bist dut (
        .CLK(CLK), .RESET_N(RESET_N), .TEST(TEST), .DONE(DONE), .PASS(PASS), .FAIL_ADDR(FAIL_ADDR),
        .A_USER(A_USER), .D_USER(D_USER), .RE_USER(RE_USER), .WE_USER(WE_USER),
        .A(A), .D(D), .RE(RE), .WE(WE), .Q(Q)
    );

    sram9t_16x16 macro (
        .CLK(CLK), .RE(RE), .WE(WE), .A(A_PIN), .D(D), .Q(Q), .VDD(vdd), .VDDA(vdd), .VSS(vss)
    );

    initial begin
        #10;
        forever begin
            CLK = 1'b1;
            #HIGH;
            CLK = 1'b0;
            #LOW;
        end
    end

    string scenario = "run";
    string fault = "none";
    int word = 0, bit_index = 0, victim = 0, hold_read = 0;

    // OBSERVERS
    int unknown = 0;        // X or Z on DONE, PASS, FAIL_ADDR, A, D, RE, WE
    int pass_early = 0;     // PASS high while DONE is low
    int q_unknown = 0;      // falling edges with an unknown Q after the first read
    int clear_misses = 0;   // DONE, PASS or FAIL_ADDR not cleared at once
    int user_misses = 0;    // macro's pins not the user's when they should be
    logic counting = 1'b0;
    int reads = 0;

    task automatic observe();
        if (counting && ($isunknown(DONE) || $isunknown(PASS) || $isunknown(FAIL_ADDR) || $isunknown(A)
                || $isunknown(D) || $isunknown(RE) || $isunknown(WE)))
            unknown++;
        if (PASS === 1'b1 && DONE !== 1'b1)
            pass_early++;
    endtask

    always @(DONE, PASS, FAIL_ADDR, A, D, RE, WE) observe();
    always @(CLK) observe();

    // reads of the run, the hold scenario's among them
    always @(posedge CLK)
        if (TEST && RE === 1'b1 && WE === 1'b0) begin
            reads++;
            if (scenario == "hold" && reads == hold_read) begin
                #HOLD_MOVE hold_move = 1'b1;
                @(negedge CLK) hold_move = 1'b0;
            end
        end

    always @(negedge CLK)
        if (reads > 0 && $isunknown(Q))
            q_unknown++;

    // FAULTS, on the model's storage
    logic [15:0] stored [0:15];
    always @(negedge CLK)
        for (int w = 0; w < 16; w++)
            stored[w] = macro.mem[w];

    task automatic put(input int w, input int b, input logic v);
        logic [15:0] value;
        value = macro.mem[w];
        value[b] = v;
        macro.mem[w] = value;
    endtask

    always @(posedge CLK) begin : faults
        logic wrote;
        logic [3:0] wrote_addr;
        wrote = RE === 1'b1 && WE === 1'b1;
        wrote_addr = A_PIN;
        #FAULT_AT;
        // the cell stays at one value
        if (fault == "stuck0")
            put(word, bit_index, 1'b0);
        else if (fault == "stuck1")
            put(word, bit_index, 1'b1);
        // the cell cannot fall from 1 to 0
        else if (fault == "nofall") begin
            if (stored[word][bit_index] === 1'b1 && macro.mem[word][bit_index] === 1'b0)
                put(word, bit_index, 1'b1);
        end
        // a rise of the aggressor cell clears the victim, same bit
        else if (fault == "coupled") begin
            if (stored[word][bit_index] === 1'b0 && macro.mem[word][bit_index] === 1'b1)
                put(victim, bit_index, 1'b0);
        end
        // a write to word also writes victim
        else if (fault == "alias") begin
            if (wrote && wrote_addr == word[3:0])
                macro.mem[victim] = macro.mem[word];
        end
    end

    // STIMULUS
    function automatic logic pins_are_user();
        return A === USER_A && D === USER_D && RE === 1'b0 && WE === 1'b0;
    endfunction

    // TEST rises in a low phase; the run counts rising edges from the one
    // that starts it to the one after which DONE is high.
    task automatic raise_test();
        @(negedge CLK) #1 TEST = 1'b1;
    endtask

    task automatic wait_done(output int cycles);
        cycles = 0;
        @(posedge CLK);
        while (cycles < TIMEOUT) begin
            @(posedge CLK);
            cycles++;
            #1;
            if (DONE === 1'b1)
                break;
        end
    endtask

    // n rising edges after the start of a run, 2 ns into the high phase
    task automatic into_run(input int n);
        @(posedge CLK);
        repeat (n) @(posedge CLK);
        #2;
    endtask

    int cycles = 0;
    logic out_done = 1'b0, out_pass = 1'b0;
    int out_fail = -1;

    // the outcome, held for two cycles after DONE
    task automatic record();
        repeat (2) @(posedge CLK);
        #1;
        out_done = DONE === 1'b1;
        out_pass = PASS === 1'b1;
        out_fail = $isunknown(FAIL_ADDR) ? -1 : int'(FAIL_ADDR);
    endtask

    // One scenario a run, ending on a line "result KEY=VALUE ...":
    //   +scenario=run|drop|reset|reset_edge|hold
    //   +fault=none|stuck0|stuck1|nofall|coupled|alias +word=W +bit=B +victim=V
    //   +hold_read=N, the read of the run whose edge A[0] follows inside the hold
    // and the model's +sram9t_params=PATH
    initial begin
        void'($value$plusargs("scenario=%s", scenario));
        void'($value$plusargs("fault=%s", fault));
        void'($value$plusargs("word=%d", word));
        void'($value$plusargs("bit=%d", bit_index));
        void'($value$plusargs("victim=%d", victim));
        void'($value$plusargs("hold_read=%d", hold_read));

        // reset from the start, released in a low phase
        #0.5 RESET_N = 1'b0;
        #0.5 counting = 1'b1;
        repeat (2) @(negedge CLK);
        #1 RESET_N = 1'b1;
        repeat (2) @(posedge CLK);

        if (scenario == "drop") begin
            // TEST falls in a run: the pins are the user's from the falling
            // edge after the rising edge that sees it low
            raise_test();
            into_run(60);
            TEST = 1'b0;
            #0.1 if (DONE !== 1'b0 || PASS !== 1'b0 || FAIL_ADDR !== 4'd0) clear_misses++;
            @(posedge CLK);
            @(negedge CLK) #0.5 if (!pins_are_user()) user_misses++;
            repeat (3) @(posedge CLK) #1 if (!pins_are_user()) user_misses++;
            // a new run from the start, then TEST falls after it
            raise_test();
            wait_done(cycles);
            record();
            @(posedge CLK) #2 TEST = 1'b0;
            #0.1 if (DONE !== 1'b0 || PASS !== 1'b0 || FAIL_ADDR !== 4'd0) clear_misses++;
            @(posedge CLK);
            @(negedge CLK) #0.5 if (!pins_are_user()) user_misses++;
        end else if (scenario == "reset") begin
            // a reset in a run clears the outcome and gives the pins back at once
            raise_test();
            into_run(80);
            RESET_N = 1'b0;
            #0.1 begin
                if (DONE !== 1'b0 || PASS !== 1'b0 || FAIL_ADDR !== 4'd0) clear_misses++;
                if (!pins_are_user()) user_misses++;
            end
            // released in a low phase with TEST still high: a new run
            @(negedge CLK);
            @(negedge CLK) #1 RESET_N = 1'b1;
            wait_done(cycles);
            record();
        end else if (scenario == "reset_edge") begin
            // a reset in a run, released inside the hold window of a rising
            // edge with TEST still high: a new run, started cleanly
            raise_test();
            into_run(80);
            RESET_N = 1'b0;
            @(negedge CLK);
            @(posedge CLK) #HOLD_MOVE RESET_N = 1'b1;
            wait_done(cycles);
            record();
        end else begin
            raise_test();
            wait_done(cycles);
            record();
        end
        $display("result done=%0d pass=%0d fail_addr=%0d cycles=%0d pass_early=%0d q_unknown=%0d unknown=%0d clear_misses=%0d user_misses=%0d",
            out_done, out_pass, out_fail, cycles, pass_early, q_unknown, unknown, clear_misses, user_misses);
        $finish;
    end

endmodule
