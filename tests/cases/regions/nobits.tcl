set region {rows 2}
