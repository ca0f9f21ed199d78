"""KEESAR product code: code reconstruction, levels measurement and production trim."""
