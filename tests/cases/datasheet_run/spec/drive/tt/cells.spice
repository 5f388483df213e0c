* The cells of bench drive
* ota1, extracted by the project
* ota1
* sc1, extracted by the project
* sc1
* bias
