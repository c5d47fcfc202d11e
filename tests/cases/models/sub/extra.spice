.lib ex
.model top_model nmos level=1
.endl ex
