C{{tag}} {{node}} 0 {{c}}
