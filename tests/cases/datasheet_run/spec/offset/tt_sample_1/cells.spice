* The cells of bench offset
* ota1, extracted by the project
* ota1
* sc1, extracted by the project
* sc1
* bias
