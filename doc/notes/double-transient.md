# Chain transient run twice

Symptom: the chain bench took over 45 minutes of one ngspice thread per corner, twice what a 100 ns trial scaled to, and its log showed two "Initial Transient Solution" lines.

Cause: the deck had a `.tran` line and a `run` command in its control section. In batch mode ngspice ran the transient once for `run` and again for the `.tran` line after the control section, and wrote the data after the first.

Fix: the chain and s11 decks start their transient with `tran` in the control section alone, as the noise and start-up decks do.
