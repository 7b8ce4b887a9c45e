module logic_pass;
  initial begin
    $display("failures = 2");
    $finish;
  end
endmodule
