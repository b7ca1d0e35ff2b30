* The cells of bench startup
* core, extracted by the project
* core
