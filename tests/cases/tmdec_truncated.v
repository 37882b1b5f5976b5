// flow netlist cut off inside a cell instance
module comtap_tmdec (busen,
    rst_n,
    s1,
    s2,
    s3,
    s4,
    s56,
    s7,
    s8,
    s9,
    tm0,
    tm1);
 output busen;
 input rst_n;
 output s1;
 output s2;
 output s3;
 output s4;
 output s56;
 output s7;
 output s8;
 output s9;
 input tm0;
 input tm1;

 wire _00_;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net11;

 sky130_fd_sc_hd__inv_2 _01_ (.Y(net11),
    .A(net1));
 sky130_fd_sc_hd__and2_2 _02_ (.A(net1),
    .B(net2),
    .X(net9));
 sky130_fd_sc_hd__and3_2 _03_ (.A(net1),
    .B(net3),
    .C(net2),
    .X(net7));
 sky130_fd_sc_hd__o21ai_0 _04_ (.B1(net1),
    .A2(net2),
    .A1(net3),
    .Y(net5));
 sky130_fd_sc_hd__inv_1 _05_ (.A(net5),
    .Y(net4));
 sky130_fd_sc_hd__xnor2_1 _06_ (.A(net3),
    .B(net2),
    .Y(_00_));
 sky130_fd_sc_hd__nand2_1 _07_ (.Y(net8),
    .B(_00_),
    .A(net1));
 sky130_fd_sc_hd__nor3b_1 _08_ (.A(net11),
    .B(net2),
    .C_N(net3),
    .Y(net10));
 sky130_fd_sc_hd__nor2_1 _09_ (.A(net11),
    .B(_00_),
    .Y(net6));
 sky130_fd_sc_hd__buf_2 input1 (.A(rst_n),
    .X(net1));
 sky130_fd_sc_hd__buf_2 input2 (.A(tm0),
    .X(net2));
 sky130_fd_sc_hd__buf_2 input3 (.A(tm1),
    .X(net3));
 sky130_fd_sc_hd__buf_2 output10 (.A(net9),
    .X(s7));
 sky130_fd_sc_hd__buf_2 output11 (.A(net10),
    .X(s8));
 sky130_fd_sc_hd__buf_2 output12 (.A(net11),
    .X(s9));
 sky130_fd_sc_hd__buf_2 output4 (.A(net4),
    .X(busen));
 sky130_fd_sc_hd__buf_2 output5 (.A(net5),
