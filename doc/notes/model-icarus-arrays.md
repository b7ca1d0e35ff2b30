# Model top in Icarus

Symptom: the first model_top did not compile: "unpacked array parameters are not supported yet" for the list of harmonics and of path names, and "concatenation operand can not be real" where three path gains were assigned at once.

Cause: Icarus 13 supports neither unpacked array parameters nor reals in concatenations.

Fix: the harmonics and path names come from two small functions, and reals are assigned one by one. The path gains' targets are computed by a task that the top calls after reading the parameters and after every code change, rather than by an `always @*` over unpacked real arrays.
