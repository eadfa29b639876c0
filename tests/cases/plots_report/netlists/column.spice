* column, extracted by Magic
