# $isunknown in Icarus

In Icarus Verilog 13, `$isunknown({PCK, CMPCK, READY})` inside an `if` returned true for outputs that were all 0, so the testbench counted thousands of unknown outputs on a clean design. The same call on a single signal or on a vector variable works.

The testbench reduces the outputs with XOR instead, `(^{PCK, CMPCK, READY}) === 1'bx`, which is x whenever any bit is x or z.
