"""RF measures for the DUBLA LNA benches."""
