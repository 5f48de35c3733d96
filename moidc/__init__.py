"""MOIDC measurement and trim tools."""
