* The cells of bench s11
* core, extracted by the project
* core
