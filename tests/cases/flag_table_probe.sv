// ----------------------------------------------------------------------
// flag_table_probe.sv -- prints flags.mem and best.mem as the testbench reads them
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module flag_table_probe;

    parameter int CASES = 1;

    logic [127:0] flag_table [CASES];
    logic [6:0]   best_table [CASES];

    initial begin
        $readmemb("flags.mem", flag_table);
        $readmemh("best.mem", best_table);
        for (int k = 0; k < CASES; k++) begin
            for (int c = 0; c < 128; c++) $display("flag %0d %0d %b", k, c, flag_table[k][c]);
            $display("best %0d %0d", k, best_table[k]);
        end
        $finish;
    end

endmodule
