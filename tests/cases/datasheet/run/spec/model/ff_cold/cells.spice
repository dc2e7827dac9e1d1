* lo_core, extracted by the project
