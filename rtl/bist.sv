// March C- self-test of sram9t_16x16, ahead of the macro's input pins.
module bist (
    input  logic        CLK,
    input  logic        RESET_N,
    input  logic        TEST,
    output logic        DONE,
    output logic        PASS,
    output logic [3:0]  FAIL_ADDR,

    // user side, passed on while the self-test does not hold the macro
    input  logic [3:0]  A_USER,
    input  logic [15:0] D_USER,
    input  logic        RE_USER,
    input  logic        WE_USER,

    // macro side
    output logic [3:0]  A,
    output logic [15:0] D,
    output logic        RE,
    output logic        WE,
    input  logic [15:0] Q
);

    // RESET SYNCHRONISER
    // RESET_N clears at once and is released through two flops on the rising
    // edge, so that no flop sees its release near CLK's edge; the second
    // flop gives the first a whole cycle to settle.
    logic rst_meta, rst_n;

    always_ff @(posedge CLK or negedge RESET_N) begin
        if (!RESET_N) begin
            rst_meta <= 1'b0;
            rst_n    <= 1'b0;
        end else begin
            rst_meta <= 1'b1;
            rst_n    <= rst_meta;
        end
    end

    // MARCH STATE, rising edge
    logic       test_q;     // TEST as seen on the last rising edge
    logic       running;    // an operation is issued this cycle
    logic [2:0] element;    // M0 to M5
    logic [3:0] count;      // words done in this element
    logic       second;     // the write after the read in M1 to M4

    // OPERATION, from the march state
    // M0 up w0, M1 up r0 w1, M2 up r1 w0, M3 down r0 w1, M4 down r1 w0,
    // M5 up r0; 0 and 1 are the words 0x0000 and 0xFFFF
    logic       down, single, op_write, op_data, op_expect, last_op;
    logic [3:0] op_addr;

    always_comb begin
        down      = (element == 3'd3) || (element == 3'd4);
        single    = (element == 3'd0) || (element == 3'd5);
        op_write  = (element == 3'd0) || second;
        // M1 and M3 write ones, M0, M2 and M4 zeros
        op_data   = (element == 3'd1) || (element == 3'd3);
        // M2 and M4 read ones, M1, M3 and M5 zeros
        op_expect = (element == 3'd2) || (element == 3'd4);
        op_addr   = down ? ~count : count;
        last_op   = (element == 3'd5) && (count == 4'd15);
    end

    logic start;
    assign start = TEST && !test_q;

    // CHECK PIPELINE
    // A read acts on the rising edge after its launch. Its Q is sampled on
    // the next rising edge, 8 ns after the read against 6 ns of access, and
    // compared in the cycle after that.
    logic       read_valid, read_expect, read_last;
    logic [3:0] read_addr;
    logic       check_valid, check_expect, check_last;
    logic [3:0] check_addr;
    logic [15:0] q_q;
    logic       failed, done_q, pass_q;
    logic [3:0] fail_addr_q;

    logic mismatch;
    always_comb begin
        mismatch = 1'b0;
        if (check_valid) begin
            // an unknown Q takes the else branch and counts as a mismatch
            if (q_q == {16{check_expect}})
                mismatch = 1'b0;
            else
                mismatch = 1'b1;
        end
    end

    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n) begin
            test_q       <= 1'b0;
            running      <= 1'b0;
            element      <= 3'd0;
            count        <= 4'd0;
            second       <= 1'b0;
            read_valid   <= 1'b0;
            read_expect  <= 1'b0;
            read_last    <= 1'b0;
            read_addr    <= 4'd0;
            q_q          <= 16'd0;
            check_valid  <= 1'b0;
            check_expect <= 1'b0;
            check_last   <= 1'b0;
            check_addr   <= 4'd0;
            failed       <= 1'b0;
            fail_addr_q  <= 4'd0;
            done_q       <= 1'b0;
            pass_q       <= 1'b0;
        end else begin
            test_q <= TEST;
            if (!TEST) begin
                // run ended by TEST falling
                running     <= 1'b0;
                read_valid  <= 1'b0;
                read_last   <= 1'b0;
                check_valid <= 1'b0;
                check_last  <= 1'b0;
                failed      <= 1'b0;
                fail_addr_q <= 4'd0;
                done_q      <= 1'b0;
                pass_q      <= 1'b0;
            end else if (start) begin
                running     <= 1'b1;
                element     <= 3'd0;
                count       <= 4'd0;
                second      <= 1'b0;
                read_valid  <= 1'b0;
                read_last   <= 1'b0;
                check_valid <= 1'b0;
                check_last  <= 1'b0;
                failed      <= 1'b0;
                fail_addr_q <= 4'd0;
                done_q      <= 1'b0;
                pass_q      <= 1'b0;
            end else begin
                // operation acting on this edge
                read_valid  <= running && !op_write;
                read_expect <= op_expect;
                read_addr   <= op_addr;
                read_last   <= running && last_op;

                // its Q, one cycle on
                q_q          <= Q;
                check_valid  <= read_valid;
                check_expect <= read_expect;
                check_addr   <= read_addr;
                check_last   <= read_last;

                // next operation
                if (running) begin
                    if (!single && !second) begin
                        second <= 1'b1;
                    end else begin
                        second <= 1'b0;
                        count  <= count + 4'd1;
                        if (count == 4'd15) begin
                            if (element == 3'd5)
                                running <= 1'b0;
                            else
                                element <= element + 3'd1;
                        end
                    end
                end

                // first failing read of the run
                if (mismatch && !failed) begin
                    failed      <= 1'b1;
                    fail_addr_q <= check_addr;
                end
                if (check_last) begin
                    done_q <= 1'b1;
                    pass_q <= !failed && !mismatch;
                end
            end
        end
    end

    // LAUNCH FLOPS, falling edge
    // The macro's latches close on the rising edge, so launching on the
    // falling edge leaves the whole high phase as hold margin.
    logic       sel_q, re_q, we_q, d_q;
    logic [3:0] a_q;

    always_ff @(negedge CLK or negedge rst_n) begin
        if (!rst_n) begin
            sel_q <= 1'b0;
            re_q  <= 1'b0;
            we_q  <= 1'b0;
            d_q   <= 1'b0;
            a_q   <= 4'd0;
        end else begin
            sel_q <= test_q;
            // a cycle with RE and WE both high is a write
            re_q <= running;
            we_q <= running && op_write;
            d_q  <= op_data;
            a_q  <= op_addr;
        end
    end

    // MULTIPLEXER ahead of the macro's pins
    assign A  = sel_q ? a_q        : A_USER;
    assign D  = sel_q ? {16{d_q}}  : D_USER;
    assign RE = sel_q ? re_q       : RE_USER;
    assign WE = sel_q ? we_q       : WE_USER;

    // RESULTS, cleared at once by TEST falling
    assign DONE      = TEST && done_q;
    assign PASS      = TEST && done_q && pass_q;
    assign FAIL_ADDR = (TEST && done_q && failed) ? fail_addr_q : 4'd0;

endmodule
