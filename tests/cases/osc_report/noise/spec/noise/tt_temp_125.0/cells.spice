* The cells of bench noise
* qvco_core, extracted by the project
* qvco_core
.subckt qvco_core ip in
.ends
