R{{tag}} {{a}} {{tag}}_m {{r}}
L{{tag}} {{tag}}_m {{b}} {{l}}
C{{tag}} {{b}} 0 {{c}}
