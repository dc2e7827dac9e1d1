"""PureBandFront support code: device tables, IF extractors and bench post scripts."""
