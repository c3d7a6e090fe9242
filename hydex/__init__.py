"""HYDEX bench and model support."""
