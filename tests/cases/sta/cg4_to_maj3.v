module cg4_to_maj3 (A0, B0, A1, B1, A2, B2, A3, B3, B, C, E, carry_n, Q, QB);
  input A0, B0, A1, B1, A2, B2, A3, B3, B, C, E;
  output carry_n, Q, QB;
  wire carry;

  ovtl_crtl_cg4 carry_generate (.A0(A0), .B0(B0), .A1(A1), .B1(B1), .A2(A2), .B2(B2), .A3(A3), .B3(B3), .E(E),
                                .Q(carry), .QB(carry_n));
  ovtl_crtl_maj3 majority (.A(carry), .B(B), .C(C), .E(E), .Q(Q), .QB(QB));
endmodule
