* INPUT LEVELS
* Each input is a common level (vlevel) plus an offset of its own (voffN), so that one DC sweep
* of vlevel moves all eight. Every point of a sweep starts from the solution of the one before,
* where a separate operating point for each level would start from nothing.
vlevel common 0 1.3
esrc0 src0 off0 common 0 1
esrc1 src1 off1 common 0 1
esrc2 src2 off2 common 0 1
esrc3 src3 off3 common 0 1
esrc4 src4 off4 common 0 1
esrc5 src5 off5 common 0 1
esrc6 src6 off6 common 0 1
esrc7 src7 off7 common 0 1
voff0 off0 0 0
voff1 off1 0 0
voff2 off2 0 0
voff3 off3 0 0
voff4 off4 0 0
voff5 off5 0 0
voff6 off6 0 0
voff7 off7 0 0
