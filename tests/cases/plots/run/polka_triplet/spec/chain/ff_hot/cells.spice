* The cells of bench chain
* core, extracted by the project
* core
