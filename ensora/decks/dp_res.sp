R{{elem}} {{a}} {{b}} {{ohms}}
