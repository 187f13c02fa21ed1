// The logic's output fields (order of logara/ctrl_ports.py) from ctrl_out, and two counters,
// for loop_top.sv and model_top.sv.
    wire        dco_en  = ctrl_out[0];
    wire        oe      = ctrl_out[1];
    wire        mmd_rst = ctrl_out[2];
    wire [2:0]  p       = ctrl_out[5:3];
    wire [7:0]  s1      = ctrl_out[60:53];
    wire [5:0]  s2      = ctrl_out[66:61];
    wire [3:0]  f1      = ctrl_out[70:67];
    wire [31:0] f2      = ctrl_out[102:71];
    wire [15:0] f3      = ctrl_out[118:103];
    wire [8:0]  dsel1   = ctrl_out[127:119];
    wire [7:0]  dsel2   = ctrl_out[135:128];
    wire [4:0]  dcap    = ctrl_out[140:136];
    wire        locked  = ctrl_out[141];
    wire [3:0]  state   = ctrl_out[145:142];

    function automatic integer ones(input [31:0] v);
        integer i; begin ones = 0; for (i = 0; i < 32; i = i + 1) ones = ones + v[i]; end
    endfunction
    function automatic integer onehot_index(input [31:0] v);
        integer i; begin onehot_index = 0; for (i = 0; i < 32; i = i + 1) if (v[i]) onehot_index = i; end
    endfunction
