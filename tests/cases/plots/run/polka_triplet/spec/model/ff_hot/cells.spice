* The cells of bench model
* core, extracted by the project
* core
