# an empty list
