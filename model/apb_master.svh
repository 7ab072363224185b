// ==============================================================================
// apb_master.svh  APB write and read tasks of the model testbenches
// ==============================================================================
// Included inside a module that declares clk156 and the APB signals. Every
// phase is driven on a falling edge of clk156.

  task automatic apb_write(input logic [7:0] address, input logic [31:0] value);
    @(negedge clk156);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = value; penable = 1'b0;
    @(negedge clk156);
    penable = 1'b1;
    @(negedge clk156);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk156);
    psel = 1'b1; pwrite = 1'b0; paddr = address; penable = 1'b0;
    @(negedge clk156);
    penable = 1'b1;
    #1 value = prdata;
    @(negedge clk156);
    psel = 1'b0; penable = 1'b0;
  endtask
