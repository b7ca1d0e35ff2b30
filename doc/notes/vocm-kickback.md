# vocm kickback

Symptom: with vocm taken from an undecoupled 100 kohm divider, the common-mode phase margin fell to 71 to 77 degrees.

Cause: the CMFB reference gates couple the loop's signal back onto the divider.

Fix: 1 pF of MIM from vocm to vss in the bias block, which restores 85 to 88 degrees.
