* The cells of bench osc
* qvco_core, extracted by the project
* qvco_core
.subckt qvco_core ip in
.ends
