use std::fmt;

/// Setup errors stop Tilk with status 2; a failed run loses only its cell.
#[derive(Debug, Clone, PartialEq)]
pub enum Error {
    Setup(String),
    Run(String),
}

impl fmt::Display for Error {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::Setup(text) | Error::Run(text) => formatter.write_str(text),
        }
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

pub fn setup<T>(text: impl Into<String>) -> Result<T> {
    Err(Error::Setup(text.into()))
}

pub fn run<T>(text: impl Into<String>) -> Result<T> {
    Err(Error::Run(text.into()))
}
