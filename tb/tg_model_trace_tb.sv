// ----------------------------------------------------------------------------
// tg_model_trace_tb.sv : read energy of the model on a trace
// ----------------------------------------------------------------------------
`timescale 1ns/10ps

module tg_model_trace_tb;

    localparam logic [31:0] MODE_INIT   = 32'h0000_0000;
    localparam logic [15:0] PCONST_INIT = 16'h0000;

    `include "tg_tb_common.svh"

    // ------------------------------------------------------------------------
    // Replay
    // ------------------------------------------------------------------------

    // A word that the row does not hold is written first. Writes and refresh
    // slots are not read cycles, so only the reads are counted.
    logic [15:0] stored [16];
    bit          written [16];
    int          read_errors = 0;
    int          reads       = 0;
    realtime     due_time [$];
    logic [15:0] due_word [$];

    // DOUT is checked at the edge after each read, late in that cycle
    always @(posedge clk) begin
        #(PERIOD / 2 - 0.5);
        if (due_time.size() > 0 && $realtime - due_time[0] > PERIOD) begin
            if (dout !== due_word[0]) read_errors++;
            void'(due_time.pop_front());
            void'(due_word.pop_front());
        end
    end

    initial begin
        string       path;
        int          handle;
        int          fields;
        logic [3:0]  row;
        logic [15:0] word;

        if (!$value$plusargs("trace=%s", path)) $fatal(1, "no +trace=FILE");
        if (!$value$plusargs("mode=%h", mode)) $fatal(1, "no +mode=HEX");
        if (!$value$plusargs("pconst=%h", pconst)) $fatal(1, "no +pconst=HEX");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "cannot open %s", path);

        repeat (2) step();
        start = 1'b1;
        repeat (2) step();
        start = 1'b0;

        while (!$feof(handle)) begin
            fields = $fscanf(handle, "%h %h\n", row, word);
            if (fields != 2) begin
                if ($feof(handle)) break;
                $fatal(1, "garbled line in %s", path);
            end
            if (!written[row] || stored[row] !== word) begin
                wen   = 1'b1;
                addr  = row;
                wdata = word;
                while (busy) step();
                step();
                wen         = 1'b0;
                stored[row] = word;
                written[row] = 1'b1;
            end
            ren  = 1'b1;
            addr = row;
            while (busy) step();
            step();
            ren = 1'b0;
            due_time.push_back($realtime);
            due_word.push_back(word);
            reads++;
        end
        $fclose(handle);
        repeat (3) step();

        $display("trace_reads = %0d", reads);
        $display("trace_read_errors = %0d", read_errors);
        model.print_figures();
        if (read_errors > 0 || reads == 0 || due_time.size() > 0 || model.read_cycles != reads) $fatal(1, "trace replay failed");
        $finish;
    end

endmodule
