//! Errors

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub enum Error {
    /// A parameter breaks a rule of the kit or of the library.
    Rule { param: String, rule: String, detail: String },
    /// A description that cannot be built for another reason.
    Design(String),
    Io(String),
}

impl Error {
    pub fn rule(param: impl Into<String>, rule: impl Into<String>, detail: impl Into<String>) -> Self {
        Error::Rule { param: param.into(), rule: rule.into(), detail: detail.into() }
    }

    /// Prefixes the parameter name, so an inner error names the part it came from.
    pub fn within(self, part: &str) -> Self {
        match self {
            Error::Rule { param, rule, detail } => {
                Error::Rule { param: format!("{part}.{param}"), rule, detail }
            }
            other => other,
        }
    }

    /// Names the file that an error was found in.
    pub fn within_file(self, path: &str) -> Self {
        match self {
            Error::Rule { param, rule, detail } => Error::Rule { param, rule, detail: format!("{detail} (in {path})") },
            Error::Design(text) => Error::Design(format!("{path}: {text}")),
            other => other,
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Rule { param, rule, detail } => {
                write!(f, "parameter {param} breaks rule {rule}: {detail}")
            }
            Error::Design(text) => write!(f, "{text}"),
            Error::Io(text) => write!(f, "{text}"),
        }
    }
}

impl std::error::Error for Error {}

impl From<std::io::Error> for Error {
    fn from(e: std::io::Error) -> Self {
        Error::Io(e.to_string())
    }
}

pub type Result<T> = std::result::Result<T, Error>;
