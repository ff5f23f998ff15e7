# puncap measurement package
