* The cells of bench event
* quench_fe, extracted by the project
* quench_fe
