// -----------------------------------------------------------------------------
// logic.cpp  Liberty boolean functions
// -----------------------------------------------------------------------------
#include "logic.h"

#include <cctype>
#include <set>

#include "template.h"

namespace ocring {

namespace {

class Parser {
 public:
  Parser(const std::string& text, const std::map<std::string, int>* levels) : text_(text), levels_(levels) {}

  bool parse() {
    bool value = either();
    skip();
    if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
    return value;
  }

  std::set<std::string> pins;

 private:
  const std::string& text_;
  const std::map<std::string, int>* levels_;
  size_t at_ = 0;

  [[noreturn]] void fail(const std::string& what) const {
    throw Error("function \"" + text_ + "\": " + what + " at character " + std::to_string(at_ + 1));
  }
  void skip() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }
  bool take(char c) {
    skip();
    if (at_ < text_.size() && text_[at_] == c) {
      ++at_;
      return true;
    }
    return false;
  }

  // | + lowest, then ^, then & *
  bool either() {
    bool value = exclusive();
    while (take('|') || take('+')) value = exclusive() | value;
    return value;
  }
  bool exclusive() {
    bool value = both();
    while (take('^')) value = value ^ both();
    return value;
  }
  bool both() {
    bool value = unary();
    while (take('&') || take('*')) value = unary() & value;
    return value;
  }
  bool unary() {
    if (take('!')) return !unary();
    bool value = atom();
    while (take('\'')) value = !value;
    return value;
  }
  bool atom() {
    skip();
    if (take('(')) {
      bool value = either();
      if (!take(')')) fail("missing ')'");
      return value;
    }
    if (at_ >= text_.size()) fail("expression ends early");
    char c = text_[at_];
    if (c == '0' || c == '1') {
      ++at_;
      return c == '1';
    }
    if (!std::isalpha(static_cast<unsigned char>(c)) && c != '_') fail("unexpected '" + std::string(1, c) + "'");
    size_t start = at_;
    while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
    std::string name = text_.substr(start, at_ - start);
    pins.insert(name);
    if (!levels_) return false;
    auto found = levels_->find(name);
    if (found == levels_->end()) fail("pin " + name + " has no level");
    return found->second != 0;
  }
};

}  // namespace

bool evaluate(const std::string& function, const std::map<std::string, int>& levels) {
  return Parser(function, &levels).parse();
}

std::vector<std::string> function_pins(const std::string& function) {
  Parser parser(function, nullptr);
  parser.parse();
  return {parser.pins.begin(), parser.pins.end()};
}

}  // namespace ocring
