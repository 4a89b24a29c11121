* The cells of bench bias
* poibias_core, extracted by Magic
* poibias_mirror, extracted by Magic
