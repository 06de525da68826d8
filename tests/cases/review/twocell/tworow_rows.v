module review_rows (input a, output y);
  wire n1;
  sg13g2_inv_1 inverter_low (.A(a), .Y(n1));
  sg13g2_inv_1 inverter_high (.A(n1), .Y(y));
  review_tworow tall (.A(n1));
endmodule
