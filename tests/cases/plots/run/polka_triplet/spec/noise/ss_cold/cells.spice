* The cells of bench noise
* core, extracted by the project
* core
