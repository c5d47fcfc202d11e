*
* ---- Chain h = {{h}}: in -> stage 1 -> h copies (one is stage 2) -> stage 2 -> h copies
* ---- (one is the stage under test, node {{sut}}) -> {{sut_loads}}.
* ---- Every copy that drives no further stage carries {{offload_what}} on its output.
{{stages}}
