* ---- Ensora validate: models for the decks of OpenSTA's write_path_spice (-model_file)
* ---- the kit's combined library, section of the corner's process letters, at its temperature
.lib "{{model_lib}}" {{section}}
.temp {{temperature}}
.option {{options}}
