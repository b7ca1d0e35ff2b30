* The cells of bench core_paths
* core, extracted by the project
* core
