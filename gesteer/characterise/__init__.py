"""Liberty characterisation of the extracted cells."""
