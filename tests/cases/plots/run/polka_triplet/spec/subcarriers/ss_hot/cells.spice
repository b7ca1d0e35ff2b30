* The cells of bench subcarriers
* core, extracted by the project
* core
