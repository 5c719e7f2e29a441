"""Liberty (.lib) files: read the library header and cell tables, write NLDM
libraries, look tables up."""
