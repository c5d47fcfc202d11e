R{{tag}} {{a}} {{b}} {{r}}
C{{tag}} {{b}} 0 {{c}}
