// ==============================================================================
// offset_cal_tb.sv  trim search on a table of majority decisions
// ==============================================================================
`timescale 1ns / 1ps

module offset_cal_tb;

  localparam int DECISIONS = 8;
  localparam int SETTLE    = 4;
  localparam int LIMIT     = 40000;

  // One line per unit (evp, evn, odp, odn, monitor), written by the bench
  // script with code 63 first, so bit k holds the decision at code k - 64.
  logic [127:0] majority [0:4];

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              start = 1'b0;
  logic [2:0]        unit, fail_unit;
  logic              busy, done, fail;
  logic signed [6:0] trim [0:4];
  logic signed [6:0] code;
  logic [6:0]        ones;

  vx_offset_cal dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .clear        (1'b0),
    .start        (start),
    .decisions    (8'(DECISIONS)),
    .settle       (8'(SETTLE)),
    .sample_valid (busy),
    .sample_count (7'd1),
    .sample_ones  (ones),
    .unit         (unit),
    .busy         (busy),
    .done         (done),
    .fail         (fail),
    .fail_unit    (fail_unit),
    .trim0        (trim[0]),
    .trim1        (trim[1]),
    .trim2        (trim[2]),
    .trim3        (trim[3]),
    .trim4        (trim[4])
  );

  always #3.2 clk = ~clk;

  // the unit under test decides on the code that the search drives
  assign code = trim[unit];
  assign ones = 7'(majority[unit][int'(code) + 64]);

  initial begin
    int    cycles, file, digits;
    string line;

    // a short line would load zero-extended, so every line is counted first
    file = $fopen("majority.txt", "r");
    if (file == 0) begin
      $display("search: error: no majority table");
      $finish;
    end
    for (int k = 0; k < 5; k++) begin
      line = "";
      void'($fgets(line, file));
      digits = 0;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "0" || line[i] == "1") digits++;
      if (digits != 128) begin
        $display("search: error: majority table line %0d holds %0d bits, not 128", k, digits);
        $finish;
      end
    end
    $fclose(file);

    $readmemb("majority.txt", majority);
    for (int k = 0; k < 5; k++) begin
      if ($isunknown(majority[k])) begin
        $display("search: error: majority table line %0d is unreadable", k);
        $finish;
      end
    end

    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;

    cycles = 0;
    while (!done && !fail && cycles < LIMIT) begin
      @(posedge clk);
      cycles++;
    end
    if (!done && !fail)
      $display("search: error: no result after %0d cycles", LIMIT);
    else
      $display("search: trim_evp=%0d trim_evn=%0d trim_odp=%0d trim_odn=%0d trim_mnt=%0d done=%0d fail=%0d unit=%0d cycles=%0d",
               trim[0], trim[1], trim[2], trim[3], trim[4], done, fail, fail_unit, cycles);
    $finish;
  end

endmodule
