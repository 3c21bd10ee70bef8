# Icarus Verilog 13: the encoder table, and $isunknown on a concatenation

**Seen (1).** `iverilog -g2012` stops on rtl/posring_enc_table.svh:
`sorry: unpacked array parameters are not supported yet`. A packed form
(`localparam logic [0:16][0:7][7:0] ENC_W`) is refused too (`packed array parameters are not
supported yet`). Verilator 5.046 and Yosys (read_slang) read the table as it is.

**Cause.** Icarus 13 has no array-valued parameters of either kind.

**Fix, for now.** tests/rtl/run.sh gives Icarus a copy of the table, in build/rtl/ivl_inc/, in
which the one declaration `localparam logic [7:0] ENC_W [0:16][0:7]` reads
`logic [7:0] ENC_W [0:16][0:7]` (a variable with the same initialiser; the numbers are not
touched), put first on Icarus's include path. rtl/posring_enc.sv is the same source for all three
tools, and tb_enc runs in Verilator on the committed table as well as in Icarus on the copy.
**Fix, proposed** for scripts/gen_enc_table.py (another owner): write the table in a form all
three tools read, for instance a function
`function automatic logic [7:0] enc_w(input logic [4:0] b, input logic [2:0] r)` holding a case
statement, or one flat vector `localparam logic [17*8*8-1:0] ENC_W_FLAT`; rtl/posring_enc.sv then
changes in its two reads of `ENC_W[b][r]`. The logic bench's Icarus reset test needs one of the
two.

**Seen (2).** `$isunknown({a, b})` with `a` a 4-bit and `b` a 1-bit wire, both known, returned 1;
`$isunknown` of a variable holding the same bits returned 0; `(^{a, b}) === 1'bx` is right.

**Fix.** tb_ctrl assigns the outputs to one 42-bit wire, `all_out`, and tests `$isunknown(all_out)`.

**Seen (3).** `state_d = preset ? P_LOAD : C_LOAD;` on an enum variable stops Icarus 13 with
"This assignment requires an explicit cast", and a cast on each arm does not help.

**Fix.** The logic assigns enum variables from single names under `if`/`else` or from a function
returning the enum type, never from a conditional expression.
