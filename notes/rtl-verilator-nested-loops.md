# Verilator 5.046 (--timing): updates after a delay inside nested loops are lost

**Seen.** tb_enc, first written with a task holding `#1` called from two nested `for` loops,
printed `0 checks` from Verilator after 4,592 calls (Icarus: 4,592). Cut down:

    int checks;
    initial begin
      checks = 0;
      for (int i = 0; i < 4; i++) begin for (int j = 0; j < 3; j++) begin #1; checks++; end end
      $display("%0d", checks);   // Verilator --binary --timing: 0; Icarus: 12
    end

One loop level works (`4`). Separately, `n = $fgets(header, fd)` with `n` and `header` never
read afterwards was dropped, so the `$fscanf` loop after it met the header line and read nothing.

**Cause.** Not traced into Verilator; both are reproducible with the lines above (Verilator 5.046,
`--binary --timing`).

**Fix.** The benches keep one loop level around any delay or event control (tb_enc walks its
4,592 cases with one index) and use every value that a file call returns. posring_ctrl itself
has no delays, so neither the d_cosim library nor a model that Verilates it without --timing is
in this case.
