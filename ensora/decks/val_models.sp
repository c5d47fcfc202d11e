* ---- Ensora validate: models for the decks of OpenSTA's write_path_spice (-model_file)
* ---- the kit's combined library, section {{section}} (the corner's process letters, trimmed
* ---- as every deck's: ensora/kit/models.py), at its temperature
{{models}}
.temp {{temperature}}
.option {{options}}
