* The cells of bench headroom
* core, extracted by the project
* core
