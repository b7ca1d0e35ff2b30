* The cells of bench mismatch
* core, extracted by the project
* core
