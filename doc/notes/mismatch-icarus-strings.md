# Model parameter reader in Icarus

Symptom: the first cut of the model's parameter reader stopped on the first line of a valid file with "parameter gain_1_a_im given twice" and "VVP ERROR: %cmp/u operand width mismatch".

Cause: Icarus 13 compiles a `case` on a `string` variable into a compare of bit vectors of different widths, so the wrong branch was taken. Associative arrays indexed by string are not supported either.

Fix: the names are held in a string array and looked up with `==` in a loop. The reader stops on an unknown, repeated, missing or unreadable parameter.
